* lugsca top level

.subckt lugsca vinp vinn voutp voutn vcm phi1 phi2 gain chop rst_n range ready sign vdd vss

* control
xlogic phi1 phi2 gain chop rst_n range ready preset swap sign vdd vss gain_ctrl
xclock phi1 phi2 range preset swap p1 p1_b p1d_s p1d_s_b p1d_c p1d_c_b p1dx_s p1dx_s_b
+ p1dx_c p1dx_c_b p2 p2_b p2x p2x_b hold hold_b pre pre_b vdd vss clkgen

* switched-capacitor network
xsampler vinp vinn vcm sum_p sum_n voutp voutn p1 p1_b p1d_s p1d_s_b p1d_c p1d_c_b
+ p1dx_s p1dx_s_b p1dx_c p1dx_c_b p2 p2_b p2x p2x_b hold hold_b vdd vss sampler

* amplifier, inverting from sum_p to voutp
xamp sum_n sum_p voutp voutn cmc vcm p1 p1_b p2 p2_b pre pre_b ip_tail ip_sink in_source
+ ip_boostn in_boostn ip_boostp in_boostp vdd vss ota

xbias vdd vss vdd ip_tail ip_sink in_source ip_boostn in_boostn ip_boostp in_boostp bias

* estimated wire loads between blocks
cw_outp voutp vss 20f
cw_outn voutn vss 20f
* every switch line runs the length of the sampling array, so each gets what p1 and p2 have
cw_clock1 p1 vss 30f
cw_clock2 p2 vss 30f
cw_clock1_b p1_b vss 30f
cw_clock2_b p2_b vss 30f
cw_p1d_s p1d_s vss 30f
cw_p1d_s_b p1d_s_b vss 30f
cw_p1d_c p1d_c vss 30f
cw_p1d_c_b p1d_c_b vss 30f
cw_p1dx_s p1dx_s vss 30f
cw_p1dx_s_b p1dx_s_b vss 30f
cw_p1dx_c p1dx_c vss 30f
cw_p1dx_c_b p1dx_c_b vss 30f
cw_p2x p2x vss 30f
cw_p2x_b p2x_b vss 30f
cw_hold hold vss 30f
cw_hold_b hold_b vss 30f
cw_swap swap vss 10f

.ends
