lugsca x8 conversions of the whole stage from an early release, plain and chopped, against the model

.include spice/ota.spice
.include spice/sampler.spice
.include build/logic/gain_ctrl.spice
.include spice/lugsca.spice

* clocks, reset, gain, chop and taps, and the parameter tstop, written by the model bench in the
* run folder from the same list as the model's stimulus
.include stimulus.spice

vsup vdd_source 0 pwl(0 0 0.2u {vdd})
rsup vdd_source vdd 0.5
vcm_source vcm_src 0 pwl(0 0 0.2u 0.9)
rcm vcm_src vcm 500
ccm vcm 0 20p
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50
rrst rst_src rst_n 1k
rgain gain_src gain 1k
rchop chop_src chop 1k
rinp vinp pin_inp 1k
rinn vinn pin_inn 1k

xdut pin_inp pin_inn voutp voutn vcm phi1 phi2 gain chop rst_n range ready sign vdd 0 lugsca

xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
crange range 0 10f
cready ready 0 10f
csign sign 0 10f

* tolerances and step of the stage bench
.options reltol=1e-4 method=gear
.options klu
.tran 0.2n {tstop} 0 10n
.save v(vdd) v(phi1) v(phi2) v(gain) v(range) v(ready) v(sign) v(vinp) v(vinn) v(voutp) v(voutn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
run
wrdata stage.dat v(vdd) v(phi1) v(phi2) v(gain) v(range) v(ready) v(sign) v(vinp) v(vinn)
+ v(voutp) v(voutn)
.endc
.end
