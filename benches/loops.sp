amplifying-phase loops of the ota, broken at the core outputs and at both boosters

.include benches/loops_circuit.spice

.control
op
let vdd_level = v(vdd_pin)
set vdd_value = $&vdd_level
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
alter @izo_p[acmag] = 0
alter @izo_n[acmag] = 0

* cm
alter @vzo_p[acmag] = 1
alter @vzo_n[acmag] = 1
alter @vzo_n[acphase] = 0
ac dec 20 100 3e9
let tv = -(v(out_x_p) + v(out_x_n))/(v(out_p) + v(out_n))
alter @vzo_p[acmag] = 0
alter @vzo_n[acmag] = 0
alter @izo_p[acmag] = 1
alter @izo_n[acmag] = 1
alter @izo_n[acphase] = 0
ac dec 20 100 3e9
let iret = i(vzo_p) + i(vzo_n)
let ti = -(2 + iret)/iret
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let phase = 180/pi*cph(loop)
meas ac cm_fc when vdb(loop)=0 fall=1
meas ac cm_phase find phase at=cm_fc
let cm_pm_deg = 180 + cm_phase
let cm_fc_mhz = cm_fc/1e6
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_fc_mhz = $&cm_fc_mhz"
alter @izo_p[acmag] = 0
alter @izo_n[acmag] = 0

* boost_n
alter @vzn_p[acmag] = 1
alter @vzn_n[acmag] = 1
alter @vzn_n[acphase] = 180
ac dec 20 100 3e9
let tv = -(v(ngate_x_p) - v(ngate_x_n))/(v(ngate_p) - v(ngate_n))
alter @vzn_p[acmag] = 0
alter @vzn_n[acmag] = 0
alter @izn_p[acmag] = 1
alter @izn_n[acmag] = 1
alter @izn_n[acphase] = 180
ac dec 20 100 3e9
let iret = i(vzn_p) - i(vzn_n)
let ti = -(2 + iret)/iret
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let phase = 180/pi*cph(loop)
meas ac boost_n_fc when vdb(loop)=0 fall=1
meas ac boost_n_phase find phase at=boost_n_fc
let boost_n_pm_deg = 180 + boost_n_phase
let boost_n_fc_mhz = boost_n_fc/1e6
echo "boost_n_pm_deg = $&boost_n_pm_deg"
echo "boost_n_fc_mhz = $&boost_n_fc_mhz"
alter @izn_p[acmag] = 0
alter @izn_n[acmag] = 0

* boost_n_cm
alter @vzn_p[acmag] = 1
alter @vzn_n[acmag] = 1
alter @vzn_n[acphase] = 0
ac dec 20 100 3e9
let tv = -(v(ngate_x_p) + v(ngate_x_n))/(v(ngate_p) + v(ngate_n))
alter @vzn_p[acmag] = 0
alter @vzn_n[acmag] = 0
alter @izn_p[acmag] = 1
alter @izn_n[acmag] = 1
alter @izn_n[acphase] = 0
ac dec 20 100 3e9
let iret = i(vzn_p) + i(vzn_n)
let ti = -(2 + iret)/iret
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let phase = 180/pi*cph(loop)
meas ac boost_n_cm_fc when vdb(loop)=0 fall=1
meas ac boost_n_cm_phase find phase at=boost_n_cm_fc
let boost_n_cm_pm_deg = 180 + boost_n_cm_phase
let boost_n_cm_fc_mhz = boost_n_cm_fc/1e6
echo "boost_n_cm_pm_deg = $&boost_n_cm_pm_deg"
echo "boost_n_cm_fc_mhz = $&boost_n_cm_fc_mhz"
alter @izn_p[acmag] = 0
alter @izn_n[acmag] = 0

* boost_p
alter @vzp_p[acmag] = 1
alter @vzp_n[acmag] = 1
alter @vzp_n[acphase] = 180
ac dec 20 100 3e9
let tv = -(v(pgate_x_p) - v(pgate_x_n))/(v(pgate_p) - v(pgate_n))
alter @vzp_p[acmag] = 0
alter @vzp_n[acmag] = 0
alter @izp_p[acmag] = 1
alter @izp_n[acmag] = 1
alter @izp_n[acphase] = 180
ac dec 20 100 3e9
let iret = i(vzp_p) - i(vzp_n)
let ti = -(2 + iret)/iret
let loop = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let phase = 180/pi*cph(loop)
meas ac boost_p_fc when vdb(loop)=0 fall=1
meas ac boost_p_phase find phase at=boost_p_fc
let boost_p_pm_deg = 180 + boost_p_phase
let boost_p_fc_mhz = boost_p_fc/1e6
echo "boost_p_pm_deg = $&boost_p_pm_deg"
echo "boost_p_fc_mhz = $&boost_p_fc_mhz"
alter @izp_p[acmag] = 0
alter @izp_n[acmag] = 0

* boost_p_cm
alter @vzp_p[acmag] = 1
alter @vzp_n[acmag] = 1
alter @vzp_n[acphase] = 0
ac dec 20 100 3e9
let tv = -(v(pgate_x_p) + v(pgate_x_n))/(v(pgate_p) + v(pgate_n))
alter @vzp_p[acmag] = 0
alter @vzp_n[acmag] = 0
alter @izp_p[acmag] = 1
alter @izp_n[acmag] = 1
alter @izp_n[acphase] = 0
ac dec 20 100 3e9
let iret = i(vzp_p) + i(vzp_n)
let ti = -(2 + iret)/iret
let loop = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let phase = 180/pi*cph(loop)
meas ac boost_p_cm_fc when vdb(loop)=0 fall=1
meas ac boost_p_cm_phase find phase at=boost_p_cm_fc
let boost_p_cm_pm_deg = 180 + boost_p_cm_phase
let boost_p_cm_fc_mhz = boost_p_cm_fc/1e6
echo "boost_p_cm_pm_deg = $&boost_p_cm_pm_deg"
echo "boost_p_cm_fc_mhz = $&boost_p_cm_fc_mhz"
alter @izp_p[acmag] = 0
alter @izp_n[acmag] = 0

* x2, group b bottom plates held at vcm
alter vx8 dc = 0
alter vx8_b dc = $vdd_value

* x2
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
let loop = (ac13.tv*ti - 1)/(ac13.tv + ti + 2)
let phase = 180/pi*cph(loop)
meas ac x2_fc when vdb(loop)=0 fall=1
meas ac x2_phase find phase at=x2_fc
let x2_pm_deg = 180 + x2_phase
let x2_fc_mhz = x2_fc/1e6
echo "x2_pm_deg = $&x2_pm_deg"
echo "x2_fc_mhz = $&x2_fc_mhz"
alter @izo_p[acmag] = 0
alter @izo_n[acmag] = 0

.endc

.end
