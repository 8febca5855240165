ota dc gain against differential output swing, for the stage model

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

* dc servos: cmc holds the output common mode at 0.9 V, and for the sweep the differential input
* holds the differential output at vtarget; both inductors open the loops for the ac gain. The
* differential servo is off for the gain at zero input, as in the ota bench, because a broken
* ota can leave the two servos without an operating point
.param sweep=0
vtarget target 0 0
bdrive drive 0 v = sweep*0.05*tanh(20*(v(target) - (v(voutp)-v(voutn))))
ldrive drive vdiff 1e12
rdiff vdiff 0 1
bin_p vinp_mid 0 v = v(vcm) + v(vdiff)/2
bin_n vinn_mid 0 v = v(vcm) - v(vdiff)/2
vac_p vinp_src vinp_mid dc 0 ac 0.5
vac_n vinn_src vinn_mid dc 0 ac -0.5
rin_p vinp_src vinp 1k
rin_n vinn_src vinn 1k
bservo servo 0 v = 0.7 + 0.5*tanh(200*((v(voutp)+v(voutn))/2 - 0.9))
lservo servo cmc 1e12

.control
op
ac lin 1 10 10
let gain_db = db(v(voutp) - v(voutn))
echo "gain_db = $&gain_db"

alterparam sweep=1
reset
dc vtarget -1.7 1.7 0.2
let vod = v(voutp) - v(voutn)
let vid = v(vinp) - v(vinn)
let vocm = (v(voutp) + v(voutn))/2
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata swing.dat vod vid vocm
.endc
.end
