x8 amplifying loop of the ota, for the stage model

.include benches/loops_circuit.spice

.control
op
let vocm_mv = 1000*(v(out_p)+v(out_n))/2
echo "vocm_mv = $&vocm_mv"

* x8
alter @vzo_p[acmag] = 1
alter @vzo_n[acmag] = 1
alter @vzo_n[acphase] = 180
ac dec 20 100 3e9
let tv = -(v(out_x_p) - v(out_x_n))/(v(out_p) - v(out_n))
alter @vzo_p[acmag] = 0
alter @vzo_n[acmag] = 0
alter @izo_p[acmag] = 1
alter @izo_n[acmag] = 1
alter @izo_n[acphase] = 180
ac dec 20 100 3e9
let iret = i(vzo_p) - i(vzo_n)
let ti = -(2 + iret)/iret
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let phase = 180/pi*cph(loop)
meas ac x8_fc when vdb(loop)=0 fall=1
meas ac x8_phase find phase at=x8_fc
let x8_pm_deg = 180 + x8_phase
let x8_fc_mhz = x8_fc/1e6
echo "x8_pm_deg = $&x8_pm_deg"
echo "x8_fc_mhz = $&x8_fc_mhz"

set wr_singlescale
set wr_vecnames
option numdgt=8
let loop_db = vdb(loop)
wrdata loop_x8.dat loop_db phase
.endc
.end
