lugsca chopped mode, straight and crossed pairs in x8 and x2, ending in a reset

.include spice/ota.spice
.include spice/sampler.spice
.include build/logic/gain_ctrl.spice
.include spice/lugsca.spice

.param period=500n
* reset is released in phase 2 of the first period, as in the settle bench, so the first
* judged conversion starts on the third phi1 edge after it, at 1.51 us
.param trel=0.37u
.param tedge1=0.51u
.param tin={tedge1-150n}
.param treset={tedge1+10*period+100n}
.param tstop={treset+40n}

vsup vdd_source 0 pwl(0 0 0.2u {vdd})
rsup vdd_source vdd 0.5
vcm_source vcm_src 0 pwl(0 0 0.2u 0.9)
rcm vcm_src vcm 500
ccm vcm 0 20p

* clocks and control, 1 ns edges through 50 ohm and 1 kohm
vphi1 phi1_src 0 pulse(0 {vdd} 10n 1n 1n 229n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 250n 1n 1n 239n {period})
rphi2 phi2_src phi2 50
vchop chop_src 0 {vdd}
rchop chop_src chop 1k

* reset asserted again 100 ns into phase 1 of the last, crossed conversion
vrst rst_src 0 pwl(0 0 {trel} 0 {trel+1n} {vdd} {treset} {vdd} {treset+1n} 0)
rrst rst_src rst_n 1k

* the gain pin falls before the sixth phi1 edge after release, so the range register follows
* on the eighth and swap is cleared on the phi2 edge before it, after a straight x8 conversion
vgain gain_src 0 pwl(0 {vdd} {tin+5*period} {vdd} {tin+5*period+1n} 0)
rgain gain_src gain 1k

* sense taps through 1 kohm, at 0.7 V common mode: x8 pairs at 0 and +0.75 V of output, whose
* crossed conversion swings to -0.75 V, one straight x8 conversion at +0.4 V, then an x2 pair at
* +0.75 V and x2 conversions at -0.4 V
vinp_source vinp 0 pwl(0 0.7 {tin+4*period} 0.7 {tin+4*period+1n} 0.746875
+ {tin+6*period} 0.746875 {tin+6*period+1n} 0.725 {tin+7*period} 0.725 {tin+7*period+1n} 0.8875
+ {tin+9*period} 0.8875 {tin+9*period+1n} 0.6)
vinn_source vinn 0 pwl(0 0.7 {tin+4*period} 0.7 {tin+4*period+1n} 0.653125
+ {tin+6*period} 0.653125 {tin+6*period+1n} 0.675 {tin+7*period} 0.675 {tin+7*period+1n} 0.5125
+ {tin+9*period} 0.5125 {tin+9*period+1n} 0.8)
rinp vinp pin_inp 1k
rinn vinn pin_inn 1k

xdut pin_inp pin_inn voutp voutn vcm phi1 phi2 gain chop rst_n range ready sign vdd 0 lugsca

* sampling array of the SAR and its logic inputs
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
crange range 0 10f
cready ready 0 10f
csign sign 0 10f

* tolerances and step of the stage bench
.options reltol=1e-4 method=gear
.options klu
.param maxstep=10n
.tran 0.2n {tstop} 0 {maxstep}
.save v(vdd) v(phi1) v(phi2) v(gain) v(range) v(ready) v(sign) v(vinp) v(vinn) v(voutp) v(voutn)
+ v(xdut.p1d_s) v(xdut.p1d_s_b) v(xdut.p1d_c) v(xdut.p1d_c_b)
+ v(xdut.p1dx_s) v(xdut.p1dx_s_b) v(xdut.p1dx_c) v(xdut.p1dx_c_b)

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
run
wrdata chop.dat v(vdd) v(phi1) v(phi2) v(gain) v(range) v(ready) v(sign) v(vinp) v(vinn)
+ v(voutp) v(voutn) v(xdut.p1d_s) v(xdut.p1d_s_b) v(xdut.p1d_c) v(xdut.p1d_c_b)
+ v(xdut.p1dx_s) v(xdut.p1dx_s_b) v(xdut.p1dx_c) v(xdut.p1dx_c_b)
.endc
.end
