kT/C of a switch on a capacitor, the known answer for the noise bench's integration

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125
.param switch_is_mos=0
vsource in 0 0 ac 0
rswitch in top_r 2k
xswitch in gate top_m 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
vgate gate 0 {1.8*switch_is_mos}
* the capacitor is ideal here so that the answer is exactly kT/C
ctop top 0 2p
rpick_r top_r top {1e-3 + 1e15*switch_is_mos}
rpick_m top_m top {1e15*(1-switch_is_mos) + 1e-3}
.options sparse
.control
set num_threads=1
noise v(top) vsource dec 20 1k 100G
setplot noise2
let ktc_uv = 1e6*onoise_total
echo "resistor_uv = $&ktc_uv"
setplot const
alterparam switch_is_mos=1
reset
noise v(top) vsource dec 20 1k 100G
setplot noise4
let ktc_uv = 1e6*onoise_total
echo "mos_uv = $&ktc_uv"
.endc
.end
