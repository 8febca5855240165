one x8 conversion of the amplifier and sampler from static clocks, for the stage model's slew rate

.include spice/ota.spice
.include spice/sampler.spice

xamp sum_n sum_p voutp voutn cmc vcm p1 p1_b p2 p2_b pre pre_b ip_tail ip_sink in_source
+ ip_boostn in_boostn ip_boostp in_boostp vdd 0 ota
xbias vdd 0 vdd ip_tail ip_sink in_source ip_boostn in_boostn ip_boostp in_boostp bias
xsampler pin_inp pin_inn vcm sum_p sum_n voutp voutn p1 p1_b p1d_s p1d_s_b p1d_c p1d_c_b
+ p1dx_s p1dx_s_b p1dx_c p1dx_c_b p2 p2_b p2x p2x_b hold hold_b vdd 0 sampler
xclock phi1 phi2 x8 preset 0 p1 p1_b p1d_s p1d_s_b p1d_c p1d_c_b p1dx_s p1dx_s_b p1dx_c p1dx_c_b
+ p2 p2_b p2x p2x_b hold hold_b pre pre_b vdd 0 clkgen
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5
vcm_pin vcm_src 0 0.9
rcm vcm_src vcm 500
ccm vcm 0 20p

* sampling from the operating point with the CMFB preset, then one amplifying phase in x8
vphi1 phi1_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pwl(0 0 110n 0 111n {vdd})
rphi2 phi2_src phi2 50
vx8 x8 0 {vdd}
vpreset preset_src 0 pwl(0 {vdd} 80n {vdd} 81n 0)
rpreset preset_src preset 1k

* a full-scale step, 0.8 V of differential output, whose steepest slope is taken as the slew
* rate: the linear response would start at 100 V/us at tt, above what the ota delivers
.param vstep=0.1
vinp_source vinp 0 {0.7+vstep/2}
vinn_source vinn 0 {0.7-vstep/2}
rinp vinp pin_inp 1k
rinn vinn pin_inn 1k

.options reltol=1e-4 method=gear
.options klu
* the step is capped at 0.5 ns, coarse for a slope, because the model bench runs at every
* corner in CI and the slew rate enters the model only through its slewing segment
.tran 0.1n 300n 0 0.5n

.control
run
let vod = v(voutp) - v(voutn)
let slope = deriv(vod)
meas tran slope_max max slope from=110n to=295n
meas tran vod_final find vod at=295n
let slew_v_per_us = slope_max/1e6
echo "slew_v_per_us = $&slew_v_per_us"
echo "vod_final = $&vod_final"
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata slew.dat vod
.endc
.end
