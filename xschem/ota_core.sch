v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias diodes} -1500 -840 0 0 0.3 0.3 {}
T {p half} -700 -840 0 0 0.3 0.3 {}
T {n half} 600 -840 0 0 0.3 0.3 {}
T {input pair and tail} -130 -840 0 0 0.3 0.3 {}
T {replica half-branch} 1100 -880 0 0 0.3 0.3 {}
T {a full copy of one half of the main branch, device for device, so that the threshold
mismatch it leaves at the output common mode is that of one half-branch
(a quarter-size copy has twice it, by area)} 1100 -845 0 0 0.2 0.2 {}
C {ipin.sym} -1850 -720 0 0 {name=p1 lab=vinp}
C {ipin.sym} -1850 -680 0 0 {name=p2 lab=vinn}
C {opin.sym} 1950 -720 0 0 {name=p3 lab=voutp}
C {opin.sym} 1950 -680 0 0 {name=p4 lab=voutn}
C {ipin.sym} -1850 -640 0 0 {name=p5 lab=cmc}
C {opin.sym} 1950 -420 0 0 {name=p6 lab=vcmref}
C {ipin.sym} -1850 -600 0 0 {name=p7 lab=vcm}
C {ipin.sym} -1850 -560 0 0 {name=p8 lab=ngate_p}
C {ipin.sym} -1850 -520 0 0 {name=p9 lab=ngate_n}
C {opin.sym} 1950 -560 0 0 {name=p10 lab=nsource_p}
C {opin.sym} 1950 -520 0 0 {name=p11 lab=nsource_n}
C {ipin.sym} -1850 -480 0 0 {name=p12 lab=pgate_p}
C {ipin.sym} -1850 -440 0 0 {name=p13 lab=pgate_n}
C {opin.sym} 1950 -640 0 0 {name=p14 lab=psource_p}
C {opin.sym} 1950 -600 0 0 {name=p15 lab=psource_n}
C {ipin.sym} -1850 -400 0 0 {name=p16 lab=vcasn}
C {ipin.sym} -1850 -360 0 0 {name=p17 lab=vcasp}
C {ipin.sym} -1850 -250 0 0 {name=p18 lab=ip_tail}
C {ipin.sym} -1850 -300 0 0 {name=p19 lab=ip_sink}
C {opin.sym} 1950 -480 0 0 {name=p20 lab=in_source}
C {iopin.sym} -1850 -760 0 1 {name=p21 lab=vdd}
C {iopin.sym} -1850 -60 0 1 {name=p22 lab=vss}
N -1850 -760 -1180 -760 {lab=vdd}
N -1180 -760 -520 -760 {lab=vdd}
N -520 -760 520 -760 {lab=vdd}
N 520 -760 1420 -760 {lab=vdd}
N -1850 -60 -1430 -60 {lab=vss}
N -1430 -60 -1180 -60 {lab=vss}
N -1180 -60 -820 -60 {lab=vss}
N -820 -60 -520 -60 {lab=vss}
N -520 -60 0 -60 {lab=vss}
N 0 -60 520 -60 {lab=vss}
N 520 -60 820 -60 {lab=vss}
N 820 -60 1120 -60 {lab=vss}
N 1120 -60 1420 -60 {lab=vss}
N 1420 -60 1720 -60 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -660 0 0 {name=msource_diode
nf=1
mult=1
W=12
L=0.75
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.02417
nrs=0.02417
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8}
N -1180 -760 -1180 -690 {lab=vdd}
N -1180 -660 -1180 -690 {lab=vdd}
N -1180 -630 -1180 -580 {lab=in_source}
N -1240 -580 -1180 -580 {lab=in_source}
N -1240 -660 -1240 -580 {lab=in_source}
N -1240 -660 -1220 -660 {lab=in_source}
N -1180 -580 -1140 -580 {lab=in_source}
N -1140 -580 -1060 -580 {lab=in_source}
C {lab_pin.sym} -1060 -580 0 1 {name=l1 sig_type=std_logic lab=in_source}
T {10 uA in one 12 um finger,
copied 20 times by each source} -1169 -633 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1450 -180 0 0 {name=mtail_diode
nf=1
mult=1
W=4
L=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
N -1850 -250 -1770 -250 {lab=ip_tail}
N -1770 -250 -1490 -250 {lab=ip_tail}
N -1490 -250 -1430 -250 {lab=ip_tail}
N -1430 -250 -1430 -210 {lab=ip_tail}
N -1490 -250 -1490 -180 {lab=ip_tail}
N -1490 -180 -1470 -180 {lab=ip_tail}
N -1430 -180 -1430 -150 {lab=vss}
N -1430 -150 -1430 -60 {lab=vss}
T {10 uA, copied 24 times
by the tail} -1419 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -180 0 0 {name=msink_diode
nf=1
mult=1
W=10
L=2
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029
nrs=0.029
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
N -1850 -300 -1770 -300 {lab=ip_sink}
N -1770 -300 -1240 -300 {lab=ip_sink}
N -1240 -300 -1180 -300 {lab=ip_sink}
N -1180 -300 -1180 -210 {lab=ip_sink}
N -1240 -300 -1240 -180 {lab=ip_sink}
N -1240 -180 -1220 -180 {lab=ip_sink}
N -1180 -180 -1180 -150 {lab=vss}
N -1180 -150 -1180 -60 {lab=vss}
T {10 uA, at the sinks'
current density} -1169 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -660 0 1 {name=msource_p
nf=20
mult=1
W=240
L=0.75
ad=34.8
pd=245.8
as=38.28
ps=270.38
nrd=0.001208
nrs=0.001208
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8}
N -520 -760 -520 -690 {lab=vdd}
N -520 -660 -520 -690 {lab=vdd}
N -520 -630 -520 -580 {lab=psource_p}
N -520 -580 -520 -530 {lab=psource_p}
N -520 -580 -300 -580 {lab=psource_p}
N -300 -580 -170 -580 {lab=psource_p}
N -170 -580 -170 -330 {lab=psource_p}
C {lab_wire.sym} -300 -580 0 1 {name=l2 sig_type=std_logic lab=psource_p}
T {200 uA, 20 fingers of 12 um:
a 20:1 mirror by finger count
from msource_diode's one 12 um finger,
180 um2, so its offset is under the pair's} -531 -633 0 1 0.2 0.2 {}
N -480 -660 0 -660 {lab=in_source}
N 0 -660 480 -660 {lab=in_source}
C {lab_wire.sym} 0 -660 0 0 {name=l3 sig_type=std_logic lab=in_source}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -500 0 1 {name=mpcas_p
nf=4
mult=1
W=40
L=0.5
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0.00725
nrs=0.00725
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} -480 -500 0 1 {name=l4 sig_type=std_logic lab=pgate_p}
N -520 -500 -650 -500 {lab=vdd}
C {lab_pin.sym} -650 -500 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -520 -470 -520 -420 {lab=voutp}
N -520 -420 -520 -370 {lab=voutp}
N -640 -420 -520 -420 {lab=voutp}
C {lab_wire.sym} -640 -420 0 1 {name=l6 sig_type=std_logic lab=voutp}
T {80 uA, vdsat under 0.12 V} -531 -473 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -340 0 1 {name=mncas_p
nf=4
mult=1
W=20
L=0.5
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145
nrs=0.0145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -480 -340 0 1 {name=l7 sig_type=std_logic lab=ngate_p}
N -520 -340 -650 -340 {lab=vss}
C {lab_pin.sym} -650 -340 0 0 {name=l8 sig_type=std_logic lab=vss}
N -520 -310 -520 -260 {lab=nsource_p}
N -520 -260 -520 -210 {lab=nsource_p}
N -700 -260 -520 -260 {lab=nsource_p}
N -820 -260 -700 -260 {lab=nsource_p}
N -820 -260 -820 -210 {lab=nsource_p}
C {lab_wire.sym} -700 -260 0 1 {name=l9 sig_type=std_logic lab=nsource_p}
T {80 uA} -531 -313 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -180 0 1 {name=msink_p
nf=4
mult=1
W=40
L=2
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0.00725
nrs=0.00725
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -480 -180 0 1 {name=l10 sig_type=std_logic lab=ip_sink}
N -520 -180 -520 -150 {lab=vss}
N -520 -150 -520 -60 {lab=vss}
T {40 uA, fixed half,
long for flicker noise} -531 -153 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -180 0 1 {name=mcmfb_p
nf=4
mult=1
W=20
L=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145
nrs=0.0145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -780 -180 0 1 {name=l11 sig_type=std_logic lab=cmc}
N -820 -180 -820 -150 {lab=vss}
N -820 -150 -820 -60 {lab=vss}
T {cmfb half: the sinks' W/L on
a quarter of their area, so less
load on cmc and a smaller jump
when the preset opens} -831 -153 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -150 -300 0 1 {name=minn
nf=20
mult=1
W=120
L=0.5
ad=17.4
pd=125.8
as=19.14
ps=138.4
nrd=0.002417
nrs=0.002417
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} -130 -300 0 1 {name=l12 sig_type=std_logic lab=vinn}
N -170 -300 -300 -300 {lab=vss}
C {lab_pin.sym} -300 -300 0 0 {name=l13 sig_type=std_logic lab=vss}
T {120 uA, as minp} -181 -273 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -300 0 0 {name=minp
nf=20
mult=1
W=120
L=0.5
ad=17.4
pd=125.8
as=19.14
ps=138.4
nrd=0.002417
nrs=0.002417
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} 130 -300 0 0 {name=l14 sig_type=std_logic lab=vinp}
N 170 -300 300 -300 {lab=vss}
C {lab_pin.sym} 300 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
T {120 uA, 60 um2 for about 1.0 mV rms
of pair offset, gm 2.3 mS at tt} 181 -273 0 0 0.2 0.2 {}
N -170 -270 0 -270 {lab=tail}
N 0 -270 80 -270 {lab=tail}
N 80 -270 170 -270 {lab=tail}
N 0 -270 0 -200 {lab=tail}
C {lab_wire.sym} 80 -270 0 0 {name=l16 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 -170 0 0 {name=mtail
nf=24
mult=1
W=96
L=1
ad=13.92
pd=103
as=15.08
ps=111.5
nrd=0.003021
nrs=0.003021
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} -40 -170 0 0 {name=l17 sig_type=std_logic lab=ip_tail}
N 0 -170 0 -140 {lab=vss}
N 0 -140 0 -60 {lab=vss}
T {240 uA} 11 -143 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -660 0 0 {name=msource_n
nf=20
mult=1
W=240
L=0.75
ad=34.8
pd=245.8
as=38.28
ps=270.38
nrd=0.001208
nrs=0.001208
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8}
N 520 -760 520 -690 {lab=vdd}
N 520 -660 520 -690 {lab=vdd}
N 520 -630 520 -580 {lab=psource_n}
N 520 -580 520 -530 {lab=psource_n}
N 300 -580 520 -580 {lab=psource_n}
N 170 -580 300 -580 {lab=psource_n}
N 170 -580 170 -330 {lab=psource_n}
C {lab_wire.sym} 300 -580 0 0 {name=l18 sig_type=std_logic lab=psource_n}
T {200 uA, 20 fingers of 12 um:
a 20:1 mirror by finger count
from msource_diode's one 12 um finger,
180 um2, so its offset is under the pair's} 531 -633 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=mpcas_n
nf=4
mult=1
W=40
L=0.5
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0.00725
nrs=0.00725
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 480 -500 0 0 {name=l19 sig_type=std_logic lab=pgate_n}
N 520 -500 650 -500 {lab=vdd}
C {lab_pin.sym} 650 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 520 -470 520 -420 {lab=voutn}
N 520 -420 520 -370 {lab=voutn}
N 520 -420 640 -420 {lab=voutn}
C {lab_wire.sym} 640 -420 0 0 {name=l21 sig_type=std_logic lab=voutn}
T {80 uA, vdsat under 0.12 V} 531 -473 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -340 0 0 {name=mncas_n
nf=4
mult=1
W=20
L=0.5
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145
nrs=0.0145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 480 -340 0 0 {name=l22 sig_type=std_logic lab=ngate_n}
N 520 -340 650 -340 {lab=vss}
C {lab_pin.sym} 650 -340 0 1 {name=l23 sig_type=std_logic lab=vss}
N 520 -310 520 -260 {lab=nsource_n}
N 520 -260 520 -210 {lab=nsource_n}
N 520 -260 700 -260 {lab=nsource_n}
N 700 -260 820 -260 {lab=nsource_n}
N 820 -260 820 -210 {lab=nsource_n}
C {lab_wire.sym} 700 -260 0 0 {name=l24 sig_type=std_logic lab=nsource_n}
T {80 uA} 531 -313 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=msink_n
nf=4
mult=1
W=40
L=2
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0.00725
nrs=0.00725
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 480 -180 0 0 {name=l25 sig_type=std_logic lab=ip_sink}
N 520 -180 520 -150 {lab=vss}
N 520 -150 520 -60 {lab=vss}
T {40 uA, fixed half,
long for flicker noise} 531 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=mcmfb_n
nf=4
mult=1
W=20
L=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145
nrs=0.0145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 780 -180 0 0 {name=l26 sig_type=std_logic lab=cmc}
N 820 -180 820 -150 {lab=vss}
N 820 -150 820 -60 {lab=vss}
T {cmfb half: the sinks' W/L on
a quarter of their area, so less
load on cmc and a smaller jump
when the preset opens} 831 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=mrep_in
nf=20
mult=1
W=120
L=0.5
ad=17.4
pd=125.8
as=19.14
ps=138.4
nrd=0.002417
nrs=0.002417
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8_lvt}
C {lab_pin.sym} 1080 -300 0 0 {name=l27 sig_type=std_logic lab=vcm}
N 1120 -300 1250 -300 {lab=vss}
C {lab_pin.sym} 1250 -300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as minp, 120 uA, gate at vcm} 1131 -273 0 0 0.2 0.2 {}
N 1120 -580 1120 -330 {lab=rep_fold}
N 1120 -580 1200 -580 {lab=rep_fold}
N 1200 -580 1420 -580 {lab=rep_fold}
C {lab_wire.sym} 1200 -580 0 1 {name=l29 sig_type=std_logic lab=rep_fold}
N 1120 -270 1120 -235 {lab=rep_tail}
N 1120 -235 1120 -200 {lab=rep_tail}
N 1120 -235 1220 -235 {lab=rep_tail}
C {lab_wire.sym} 1220 -235 0 0 {name=l30 sig_type=std_logic lab=rep_tail}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -170 0 0 {name=mrep_tail
nf=12
mult=1
W=48
L=1
ad=6.96
pd=51.48
as=8.12
ps=60.06
nrd=0.006042
nrs=0.006042
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1080 -170 0 0 {name=l31 sig_type=std_logic lab=ip_tail}
N 1120 -170 1120 -140 {lab=vss}
N 1120 -140 1120 -60 {lab=vss}
T {120 uA, 12 of mtail's 24 fingers:
one input device's share} 1131 -143 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -660 0 0 {name=mrep_source
nf=20
mult=1
W=240
L=0.75
ad=34.8
pd=245.8
as=38.28
ps=270.38
nrd=0.001208
nrs=0.001208
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 1380 -660 0 0 {name=l32 sig_type=std_logic lab=in_source}
N 1420 -760 1420 -690 {lab=vdd}
N 1420 -660 1420 -690 {lab=vdd}
N 1420 -630 1420 -580 {lab=rep_fold}
N 1420 -580 1420 -530 {lab=rep_fold}
T {as msource_p: 200 uA, 20 fingers of 12 um,
a 20:1 mirror by finger count
from msource_diode's one 12 um finger} 1431 -633 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=mrep_pcas
nf=4
mult=1
W=40
L=0.5
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0.00725
nrs=0.00725
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 1380 -500 0 0 {name=l33 sig_type=std_logic lab=vcasp}
N 1420 -500 1550 -500 {lab=vdd}
C {lab_pin.sym} 1550 -500 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 1420 -470 1420 -420 {lab=vcmref}
N 1420 -420 1420 -370 {lab=vcmref}
N 1420 -420 1640 -420 {lab=vcmref}
N 1640 -420 1820 -420 {lab=vcmref}
N 1820 -420 1950 -420 {lab=vcmref}
N 1820 -420 1820 -180 {lab=vcmref}
N 1820 -180 1760 -180 {lab=vcmref}
C {lab_wire.sym} 1640 -420 0 0 {name=l35 sig_type=std_logic lab=vcmref}
T {as mpcas, 80 uA} 1431 -473 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -340 0 0 {name=mrep_ncas
nf=4
mult=1
W=20
L=0.5
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145
nrs=0.0145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1380 -340 0 0 {name=l36 sig_type=std_logic lab=vcasn}
N 1420 -340 1550 -340 {lab=vss}
C {lab_pin.sym} 1550 -340 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1420 -310 1420 -260 {lab=rep_sink}
N 1420 -260 1420 -210 {lab=rep_sink}
N 1420 -260 1560 -260 {lab=rep_sink}
N 1560 -260 1720 -260 {lab=rep_sink}
N 1720 -260 1720 -210 {lab=rep_sink}
C {lab_wire.sym} 1560 -260 0 0 {name=l38 sig_type=std_logic lab=rep_sink}
T {as mncas, 80 uA} 1431 -313 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=mrep_sink
nf=4
mult=1
W=40
L=2
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0.00725
nrs=0.00725
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1380 -180 0 0 {name=l39 sig_type=std_logic lab=ip_sink}
N 1420 -180 1420 -150 {lab=vss}
N 1420 -150 1420 -60 {lab=vss}
T {as msink} 1431 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -180 0 1 {name=mrep_cmfb
nf=4
mult=1
W=20
L=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145
nrs=0.0145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
N 1720 -180 1720 -150 {lab=vss}
N 1720 -150 1720 -60 {lab=vss}
T {as mcmfb, a diode through
the cascode that sets vcmref} 1709 -153 0 1 0.2 0.2 {}
