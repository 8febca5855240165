lugsca closed-loop gain error, plus and minus 0.75 V outputs in each range, one transient

.include spice/ota.spice
.include spice/sampler.spice
.include build/logic/gain_ctrl.spice
.include spice/lugsca.spice

.param period=500n
* reset is released in mid phase 2 of the first period, well before the minimum reset time
* that the stage bench keeps, because the bias starts in under 0.1 us
.param trel=0.37u
* x8 from the third phi1 edge after release, for two conversions; the gain pin falls in the
* period before the first of them, so the range register turns to x2 two edges later
.param tslot={trel+140n+2*period}
.param tstop={tslot+4*period+20n}
.param vdiff8=0.09375
.param vdiff2=0.375

vsup vdd_source 0 pwl(0 0 0.2u {vdd})
rsup vdd_source vdd 0.5
vcm_source vcm_src 0 pwl(0 0 0.2u 0.9)
rcm vcm_src vcm 500
ccm vcm 0 20p

vphi1 phi1_src 0 pulse(0 {vdd} 10n 1n 1n 229n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 250n 1n 1n 239n {period})
rphi2 phi2_src phi2 50
vrst rst_src 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
rrst rst_src rst_n 1k
vgain gain_src 0 pwl(0 {vdd} {tslot-150n} {vdd} {tslot-149n} 0)
rgain gain_src gain 1k

* plus then minus in x8, plus then minus in x2, at 0.7 V common mode, or with tap_top set
* with the upper tap 20 mV below vdd, or with tap_bottom set with the lower tap 20 mV above ground
.param tap_top=0 tap_bottom=0
.param top8={tap_top ? vdd-0.02-vdiff8/2 : 0.7}
.param top2={tap_top ? vdd-0.02-vdiff2/2 : 0.7}
.param cm8={tap_bottom ? 0.02+vdiff8/2 : top8}
.param cm2={tap_bottom ? 0.02+vdiff2/2 : top2}
.param t1={tslot+period-150n}
.param t2={tslot+2*period-150n}
.param t3={tslot+3*period-150n}
vinp_source vinp 0 pwl(0 {cm8+vdiff8/2} {t1} {cm8+vdiff8/2} {t1+1n} {cm8-vdiff8/2}
+ {t2} {cm8-vdiff8/2} {t2+1n} {cm2+vdiff2/2} {t3} {cm2+vdiff2/2} {t3+1n} {cm2-vdiff2/2})
vinn_source vinn 0 pwl(0 {cm8-vdiff8/2} {t1} {cm8-vdiff8/2} {t1+1n} {cm8+vdiff8/2}
+ {t2} {cm8+vdiff8/2} {t2+1n} {cm2-vdiff2/2} {t3} {cm2-vdiff2/2} {t3+1n} {cm2+vdiff2/2})
rinp vinp pin_inp 1k
rinn vinn pin_inn 1k

* chop tied low
xdut pin_inp pin_inn voutp voutn vcm phi1 phi2 gain 0 rst_n range ready sign vdd 0 lugsca

xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
crange range 0 10f
cready ready 0 10f
csign sign 0 10f

* tolerances were chosen against tighter ones on 30 samples (CI time budget, comparisons);
* reltol 1e-3 loses a sample's range register
.param reltol_run=1e-4
.param maxstep=20n
.param abstol_run=1e-12
.param vntol_run=1e-6
.options reltol={reltol_run} abstol={abstol_run} vntol={vntol_run} method=gear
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
wrdata gainerr.dat v(vdd) v(phi1) v(phi2) v(gain) v(range) v(ready) v(vinp) v(vinn) v(voutp) v(voutn)
.endc
.end
