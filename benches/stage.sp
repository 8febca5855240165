lugsca whole stage from power-up, x8 then x2

.include spice/ota.spice
.include spice/sampler.spice
.include build/logic/gain_ctrl.spice
.include spice/lugsca.spice

.param period=500n
* reset is released at exactly the minimum reset time of the Ports table, 11.4 us after vdd
* passes 1.7 V on its 1 us ramp; at 1.7, 1.8 and 1.9 V this falls in phase 2
.param trel={1u*1.7/vdd+11.4u}
* the first judged conversion starts on the third phi1 edge after release
.param tslot={10n+(floor((trel-10n)/period)+3)*period}
.param tstop={tslot+10*period+20n}

* supply and reference
vsup vdd_source 0 pwl(0 0 1u {vdd})
rsup vdd_source vdd 0.5
vcm_source vcm_src 0 pwl(0 0 1u 0.9)
rcm vcm_src vcm 500
ccm vcm 0 20p

* clocks and control, 1 ns edges through 50 ohm. The clocks start six periods before reset is
* released, since gain_ctrl and clkgen are held in reset before that and every clock edge
* costs simulation time
.param tclk={period*floor((trel-3u)/period)}
vphi1 phi1_src 0 pulse(0 {vdd} {tclk+10n} 1n 1n 229n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} {tclk+250n} 1n 1n 239n {period})
rphi2 phi2_src phi2 50
vrst rst_src 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
rrst rst_src rst_n 1k
vgain gain_src 0 pwl(0 {vdd} {tslot+5*period-150n} {vdd} {tslot+5*period-149n} 0)
rgain gain_src gain 1k

* sense taps through 1 kohm: x8 at 0, +0.25, -0.5, +0.8, -0.8 V out, overrange,
* 0 V, then x2 at +0.8, -0.4, 0 V
vinp_source vinp 0 pwl(0 0.6 {tslot+1*period-150n} 0.6 {tslot+1*period-149n} 0.615625
+ {tslot+2*period-150n} 0.615625 {tslot+2*period-149n} 0.56875 {tslot+3*period-150n} 0.56875
+ {tslot+3*period-149n} 0.65 {tslot+4*period-150n} 0.65 {tslot+4*period-149n} 0.55
+ {tslot+5*period-150n} 0.55 {tslot+5*period-149n} 0.725 {tslot+6*period-150n} 0.725
+ {tslot+6*period-149n} 0.6 {tslot+7*period-150n} 0.6 {tslot+7*period-149n} 1.4
+ {tslot+8*period-150n} 1.4 {tslot+8*period-149n} 1.1 {tslot+9*period-150n} 1.1
+ {tslot+9*period-149n} 1.2)
vinn_source vinn 0 pwl(0 0.6 {tslot+1*period-150n} 0.6 {tslot+1*period-149n} 0.584375
+ {tslot+2*period-150n} 0.584375 {tslot+2*period-149n} 0.63125 {tslot+3*period-150n} 0.63125
+ {tslot+3*period-149n} 0.55 {tslot+4*period-150n} 0.55 {tslot+4*period-149n} 0.65
+ {tslot+5*period-150n} 0.65 {tslot+5*period-149n} 0.475 {tslot+6*period-150n} 0.475
+ {tslot+6*period-149n} 0.6 {tslot+7*period-150n} 0.6 {tslot+7*period-149n} 1
+ {tslot+8*period-150n} 1 {tslot+8*period-149n} 1.3 {tslot+9*period-150n} 1.3
+ {tslot+9*period-149n} 1.2)
rinp vinp pin_inp 1k
rinn vinn pin_inn 1k

* chop tied low
xdut pin_inp pin_inn voutp voutn vcm phi1 phi2 gain 0 rst_n range ready sign vdd 0 lugsca

* sampling array of the SAR and its logic inputs
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
crange range 0 10f
cready ready 0 10f
csign sign 0 10f

.options reltol=1e-4 method=gear
* KLU is kept to the transient benches, because the offset bench's servoed operating point
* finds another solution under it
.options klu
* the step is capped at 10 ns, since every judged figure is read on settled outputs
.param maxstep=10n
.tran 0.2n {tstop} 0 {maxstep}
.save v(vdd) v(phi1) v(phi2) v(gain) v(range) v(ready) v(vinp) v(vinn) v(voutp) v(voutn) i(vsup)

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
run
let isupply = -i(vsup)
wrdata stage.dat v(vdd) v(phi1) v(phi2) v(gain) v(range) v(ready) v(vinp) v(vinn) v(voutp) v(voutn) isupply
.endc
.end
