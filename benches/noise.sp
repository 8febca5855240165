lugsca x8 input-referred noise of both phases, estimated from .noise

.include spice/ota.spice
.include spice/sampler.spice

xamp sum_n sum_p voutp voutn cmc vcm p1 p1_b p2 p2_b pre pre_b ip_tail ip_sink in_source
+ ip_boostn in_boostn ip_boostp in_boostp vdd 0 ota
xbias vdd 0 vdd ip_tail ip_sink in_source ip_boostn in_boostn ip_boostp in_boostp bias
xsampler pin_inp pin_inn vcm sum_p sum_n voutp voutn p1 p1_b p1d p1d_b 0 vdd p1dx p1dx_b 0 vdd
+ p2 p2_b p2x p2x_b hold hold_b vdd 0 sampler
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5
vcm_pin vcm_src 0 0.9
rcm vcm_src vcm 500
ccm vcm 0 20p

* the tap's own 1 kohm is left silent, so only the stage's noise is counted
vinp_source vinp 0 0.7 ac 0
vinn_source vinn 0 0.7
rinp vinp pin_inp 1k noisy=0
rinn vinn pin_inn 1k noisy=0

* switch gates held static, phase 1 when sampling=1 and phase 2 when sampling=0, x8
.param sampling=1
vp1 p1 0 {sampling*vdd}
vp1b p1_b 0 {(1-sampling)*vdd}
vp1d p1d 0 {sampling*vdd}
vp1db p1d_b 0 {(1-sampling)*vdd}
vp1dx p1dx 0 {sampling*vdd}
vp1dxb p1dx_b 0 {(1-sampling)*vdd}
vp2 p2 0 {(1-sampling)*vdd}
vp2b p2_b 0 {sampling*vdd}
vp2x p2x 0 {(1-sampling)*vdd}
vp2xb p2x_b 0 {sampling*vdd}
vhold hold 0 0
vholdb hold_b 0 {vdd}
vpre pre 0 0
vpreb pre_b 0 {vdd}

* bench-only silent dc paths: outputs to summing nodes, floating bottom plates to vcm,
* and a servo that holds the output common mode at 0.9 V at dc only
rdc_fbp voutp sum_p 1e9 noisy=0
rdc_fbn voutn sum_n 1e9 noisy=0
rdc_bpa_p xsampler.bpa_p vcm 1e9 noisy=0
rdc_bpa_n xsampler.bpa_n vcm 1e9 noisy=0
rdc_bpb_p xsampler.bpb_p vcm 1e9 noisy=0
rdc_bpb_n xsampler.bpb_n vcm 1e9 noisy=0
bservo servo 0 v = min(max(0.6 + 1000*((v(voutp)+v(voutn))/2 - 0.9), 0), 1.8)
lservo servo cmc 1e12

* onoise_total is already an rms value
* charge left on the summing nodes when p1 opens, referred to the output through cf:
* cs is 2.4 pF, cf 0.3 pF and the estimated parasitic 0.3 pF a side
.param cs=2.4p cf=0.3p cp=0.3p
bcharge charge 0 v = ((cs+cf+cp)*(v(sum_p)-v(sum_n)) - 0.25*cs*(v(xsampler.bpa_p)-v(xsampler.bpa_n))
+ - 0.75*cs*(v(xsampler.bpb_p)-v(xsampler.bpb_n)) - cf*(v(voutp)-v(voutn)))/cf

.options sparse

.control
* phase 1: sampled charge
op
let vocm1_mv = 1000*((v(voutp)+v(voutn))/2 - 0.9)
echo "vocm_phase1_mv = $&vocm1_mv"
noise v(charge) vinp_source dec 20 1k 20G
set wr_singlescale
set wr_vecnames
setplot noise1
let phase1_density = onoise_spectrum/8
wrdata noise_phase1.dat phase1_density
setplot noise2
let sampling_out = onoise_total
setplot const

* phase 2: amplifier and switch noise at the output
alterparam sampling=0
reset
op
let vocm2_mv = 1000*((v(voutp)+v(voutn))/2 - 0.9)
echo "vocm_phase2_mv = $&vocm2_mv"
noise v(voutp, voutn) vinp_source dec 20 1k 20G
setplot noise3
let phase2_density = onoise_spectrum/8
wrdata noise_phase2.dat phase2_density
setplot noise4
let amplifying_out = onoise_total

let phase1_uv = 1e6*noise2.sampling_out/8
let phase2_uv = 1e6*amplifying_out/8
let vin_uv = sqrt(phase1_uv^2 + phase2_uv^2)
echo "phase1_uv = $&phase1_uv"
echo "phase2_uv = $&phase2_uv"
echo "vin_uv = $&vin_uv"

* flicker density at 1 kHz
* K/f + W is fitted to phase 2's power density from 2 kHz to 31.6 kHz, where the ota's flicker
* stands well above the floor, with each point weighted by the inverse of its own power so that
* the whole band counts. The fit starts at 2 kHz because the bench's 1 Gohm dc path across the
* 300 fF feedback unit puts a pole at 530 Hz, which lowers the noise gain by about 12% at 1 kHz
* and 3% at 2 kHz.
setplot noise3
let fit_band = (frequency ge 1.99e3) and (frequency le 31.7e3)
let fit_x = 1e3/frequency
let fit_y = (1e9*phase2_density)^2
let fit_weight = fit_band/fit_y^2
let mean_xx = mean(fit_weight*fit_x^2)
let mean_x = mean(fit_weight*fit_x)
let mean_w = mean(fit_weight)
let mean_xy = mean(fit_weight*fit_x*fit_y)
let mean_y = mean(fit_weight*fit_y)
let flicker_power = (mean_w*mean_xy - mean_x*mean_y)/(mean_xx*mean_w - mean_x^2)
* a floor with no rise can fit a tiny negative K, which is taken as none
let flicker_nv_1k = sqrt((flicker_power + abs(flicker_power))/2)
echo "flicker_nv_1k = $&flicker_nv_1k"
.endc
.end
