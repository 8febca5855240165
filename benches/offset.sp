ota input-referred dc offset under mismatch

* The differential input is servoed so that the differential output is held near zero.
* offset_mv is the offset as a source in series with vinp: the servo's differential drive
* (vinp_mid - vinn_src), negated, about 1/A off. vos_test is a known source in series with
* vinp, between the servo and the OTA, for the bench's own tests; it is zero in every
* sign-off run. Only nets are probed, so the deck runs on the extracted cells as well.

.param vos_test=0

.include spice/ota.spice

xdut vinp vinn voutp voutn cmc vcm p1 p1_b p2 p2_b pre pre_b ip_tail ip_sink in_source
+ ip_boostn in_boostn ip_boostp in_boostp vdd 0 ota
xbias vdd 0 vdd ip_tail ip_sink in_source ip_boostn in_boostn ip_boostp in_boostp bias

* supply and chip vcm, as in the ota bench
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

* differential servo: vx = -(voutp - voutn), split evenly around vcm
bfb vx 0 v = -(v(voutp)-v(voutn))
ein_p vinp_mid vcm vx 0 0.5
ein_n vinn_src vcm vx 0 -0.5
vtest vinp_src vinp_mid {vos_test}
rin_p vinp_src vinp 1k
rin_n vinn_src vinn 1k

* output common mode held at 0.9 V through cmc, as in the ota bench
bservo servo 0 v = 0.7 + 0.5*tanh(200*((v(voutp)+v(voutn))/2 - 0.9))
lservo servo cmc 1e12

.control
op
let offset_mv = -1000*(v(vinp_mid)-v(vinn_src))
echo "offset_mv = $&offset_mv"
* the gap between the control voltage that the sinks need and the replica's reference, which the
* CMFB leaves at the output common mode and which the preset cannot see
let cmc_offset_mv = 1000*(v(cmc) - v(xdut.vcmref))
echo "cmc_offset_mv = $&cmc_offset_mv"
.endc

.end
