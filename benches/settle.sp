lugsca x8 settling of a 0.5 V differential output step, phase 2 lengthened to 2 us

.include spice/ota.spice
.include spice/sampler.spice
.include build/logic/gain_ctrl.spice
.include spice/lugsca.spice

.param period=500n
* reset is released in mid phase 2 of the first period, well before the minimum reset time
* that the stage bench keeps, because the bias starts in under 0.1 us. The preset may not have
* settled by then, which this bench does not check.
.param trel=0.37u
* the judged conversion starts on the third phi1 edge after release
.param edges={floor(trel/period)+4}
.param tslot={(edges-1)*period+10n}
.param tstop={tslot+2.3u}

vsup vdd_source 0 pwl(0 0 0.2u {vdd})
rsup vdd_source vdd 0.5
vcm_source vcm_src 0 pwl(0 0 0.2u 0.9)
rcm vcm_src vcm 500
ccm vcm 0 20p

* normal clocks up to the judged conversion, whose phase 2 then lasts 2 us
vphi1 phi1_src 0 pulse(0 {vdd} 10n 1n 1n 229n {period} {edges})
rphi1 phi1_src phi1 50
vphi2 phi2_regular 0 pulse(0 {vdd} 250n 1n 1n 239n {period} {edges-1})
vphi2_long phi2_src phi2_regular pwl(0 0 {tslot+240n} 0 {tslot+241n} {vdd} {tslot+2.24u} {vdd}
+ {tslot+2.241u} 0)
rphi2 phi2_src phi2 50
vrst rst_src 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
rrst rst_src rst_n 1k
vgain gain_src 0 {vdd}
rgain gain_src gain 1k

* 62.5 mV differential at 0.7 V common mode, through 1 kohm
vinp_source vinp 0 0.73125
vinn_source vinn 0 0.66875
rinp vinp pin_inp 1k
rinn vinn pin_inn 1k

* chop tied low
xdut pin_inp pin_inn voutp voutn vcm phi1 phi2 gain 0 rst_n range ready sign vdd 0 lugsca

xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
crange range 0 10f
cready ready 0 10f
csign sign 0 10f

* 0.02% of 0.5 V is 100 uV, so abstol and vntol sit well below it, and the step is capped at
* 1 ns to resolve the settling time
.param maxstep=1n
.param reltol_run=1e-4
.options reltol={reltol_run} abstol=1e-13 vntol=1e-7 method=gear
* KLU is kept to the transient benches, because the offset bench's servoed operating point
* finds another solution under it
.options klu
.tran 0.1n {tstop} 0 {maxstep} uic
.save v(vdd) v(phi1) v(phi2) v(gain) v(range) v(ready) v(vinp) v(vinn) v(voutp) v(voutn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
run
wrdata settle.dat v(vdd) v(phi1) v(phi2) v(gain) v(range) v(ready) v(vinp) v(vinn) v(voutp) v(voutn)
.endc
.end
