ota open-loop dc gain at 0.9 V output common mode

.include spice/ota.spice

xdut vinp vinn voutp voutn cmc vcm p1 p1_b p2 p2_b pre pre_b ip_tail ip_sink in_source
+ ip_boostn in_boostn ip_boostp in_boostp vdd 0 ota
xbias vdd 0 vdd ip_tail ip_sink in_source ip_boostn in_boostn ip_boostp in_boostp bias

* supply and chip vcm
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5
vcm_pin vcm_src 0 0.9
rcm vcm_src vcm 500
ccm vcm 0 20p

* amplifying phase held static
vhigh high_pin 0 {vdd}
vlow low_pin 0 0
rp1 p1 low_pin 100
rp1b p1_b high_pin 100
rp2 p2 high_pin 100
rp2b p2_b low_pin 100
rpre pre low_pin 100
rpreb pre_b high_pin 100

* differential input around vcm
vin_p vinp_src vcm dc 0 ac 0.5
vin_n vinn_src vcm dc 0 ac -0.5
rin_p vinp_src vinp 1k
rin_n vinn_src vinn 1k

* bench servo holds the output common mode at 0.9 V at dc only, bounded so that
* the operating point search cannot run cmc off to hundreds of volts
bservo servo 0 v = 0.7 + 0.5*tanh(200*((v(voutp)+v(voutn))/2 - 0.9))
lservo servo cmc 1e12

.control
op
let vocm_mv = 1000*(v(voutp)+v(voutn))/2
echo "vocm_mv = $&vocm_mv"

* operating point beside the gain
let cmc_offset_mv = 1000*(v(cmc) - v(xdut.vcmref))
let source_drop_mv = 1000*(v(vdd) - v(xdut.psource_p))
let sink_drop_mv = 1000*v(xdut.nsource_p)
echo "cmc_offset_mv = $&cmc_offset_mv"
echo "source_drop_mv = $&source_drop_mv"
echo "sink_drop_mv = $&sink_drop_mv"
ac dec 10 1 1e9
let adm = (v(voutp)-v(voutn))
meas ac gain_lf find vdb(adm) at=10
meas ac ugf when vdb(adm)=0
let gain_db = gain_lf
echo "gain_db = $&gain_db"
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
* the outputs carry only their own parasitics here, so the 0 dB crossing lies past the
* non-dominant poles and ugf_mhz follows them, not gm; the dominant pole's gain-bandwidth, gm
* over the output capacitance, is the gain at 1 MHz times 1 MHz, and the phase at the crossing
* is printed unwrapped
meas ac gain_1mhz find vdb(adm) at=1e6
let gbw_mhz = 10^(gain_1mhz/20)
echo "gbw_mhz = $&gbw_mhz"
let phase_adm = cph(adm)
meas ac phase_ugf find phase_adm when vdb(adm)=0
let phase_ugf_deg = 180/pi*phase_ugf
echo "phase_ugf_deg = $&phase_ugf_deg"
.endc

.end
