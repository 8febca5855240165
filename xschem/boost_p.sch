v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias diodes} 130 -560 0 0 0.3 0.3 {}
T {vcasp} 440 -560 0 0 0.3 0.3 {}
T {nbias} 740 -560 0 0 0.3 0.3 {}
T {booster} 1450 -560 0 0 0.3 0.3 {}
T {common-mode sense} 2300 -560 0 0 0.3 0.3 {}
T {10 uA} 210 -370 0 0 0.2 0.2 {}
T {10 uA} 210 190 0 0 0.2 0.2 {}
T {0.20 V at 5 uA
tracks the constant-gm overdrive} 515 -370 0 0 0.2 0.2 {}
T {matches core cascode density} 510 -210 0 0 0.2 0.2 {}
T {5 uA} 510 190 0 0 0.2 0.2 {}
T {5 uA} 810 -370 0 0 0.2 0.2 {}
T {5 uA} 810 -130 0 0 0.2 0.2 {}
T {0.20 V at 5 uA} 810 190 0 0 0.2 0.2 {}
T {10 uA} 1130 -370 0 0 0.2 0.2 {}
T {5 uA} 1130 -170 0 0 0.2 0.2 {}
T {5 uA} 1130 30 0 0 0.2 0.2 {}
T {5 uA, all under cmfb
for a tight common mode} 1130 190 0 0 0.2 0.2 {}
T {low gm keeps the crossover
under 150 MHz} 1370 30 0 0 0.2 0.2 {}
T {5 uA} 1630 30 0 1 0.2 0.2 {}
T {10 uA} 1510 190 0 0 0.2 0.2 {}
T {10 uA} 1870 -370 0 1 0.2 0.2 {}
T {5 uA} 1870 -170 0 1 0.2 0.2 {}
T {5 uA} 1870 30 0 1 0.2 0.2 {}
T {5 uA} 1870 190 0 1 0.2 0.2 {}
T {5 uA} 2390 -370 0 0 0.2 0.2 {}
T {5 uA} 2810 -370 0 1 0.2 0.2 {}
T {low gm for
common-mode phase margin} 2270 -190 0 0 0.2 0.2 {}
T {2.5 uA} 2490 -190 0 1 0.2 0.2 {}
T {2.5 uA} 2710 -190 0 0 0.2 0.2 {}
T {2.5 uA} 2930 -190 0 1 0.2 0.2 {}
T {5 uA} 2270 190 0 0 0.2 0.2 {}
T {5 uA} 2610 190 0 0 0.2 0.2 {}
N 100 -480 200 -480 {lab=vdd}
N 200 -480 500 -480 {lab=vdd}
N 500 -480 800 -480 {lab=vdd}
N 800 -480 1120 -480 {lab=vdd}
N 1120 -480 1880 -480 {lab=vdd}
N 1880 -480 2380 -480 {lab=vdd}
N 2380 -480 2820 -480 {lab=vdd}
N 100 260 200 260 {lab=vss}
N 200 260 500 260 {lab=vss}
N 500 260 800 260 {lab=vss}
N 800 260 1120 260 {lab=vss}
N 1120 260 1500 260 {lab=vss}
N 1500 260 1880 260 {lab=vss}
N 1880 260 2260 260 {lab=vss}
N 2260 260 2600 260 {lab=vss}
N 200 -480 200 -430 {lab=vdd}
N 200 -400 240 -400 {lab=vdd}
N 200 -370 200 -340 {lab=in_boostp}
N 200 -340 140 -340 {lab=in_boostp}
N 140 -340 140 -400 {lab=in_boostp}
N 140 -400 160 -400 {lab=in_boostp}
N 200 -340 200 -280 {lab=in_boostp}
N 200 190 200 260 {lab=vss}
N 200 160 240 160 {lab=vss}
N 200 130 200 100 {lab=ip_boostp}
N 200 100 130 100 {lab=ip_boostp}
N 130 100 130 160 {lab=ip_boostp}
N 130 160 160 160 {lab=ip_boostp}
N 200 100 200 40 {lab=ip_boostp}
N 500 -480 500 -430 {lab=vdd}
N 480 -400 440 -400 {lab=vss}
N 500 -370 500 -320 {lab=vcasp_high}
N 500 -320 500 -270 {lab=vcasp_high}
N 500 -240 540 -240 {lab=vdd}
N 500 -210 500 -180 {lab=vcasp}
N 500 -180 440 -180 {lab=vcasp}
N 440 -180 440 -240 {lab=vcasp}
N 440 -240 460 -240 {lab=vcasp}
N 500 -180 500 -100 {lab=vcasp}
N 500 -100 560 -100 {lab=vcasp}
N 500 -100 500 -60 {lab=vcasp}
N 500 -60 500 130 {lab=vcasp}
N 500 190 500 260 {lab=vss}
N 500 160 540 160 {lab=vss}
N 460 160 440 160 {lab=ip_boostp}
N 800 -480 800 -430 {lab=vdd}
N 800 -400 840 -400 {lab=vdd}
N 760 -400 740 -400 {lab=in_boostp}
N 800 -370 800 -300 {lab=nbias}
N 800 -300 860 -300 {lab=nbias}
N 800 -300 800 -260 {lab=nbias}
N 800 -260 800 -220 {lab=nbias}
N 800 -220 800 -190 {lab=nbias}
N 800 -220 700 -220 {lab=nbias}
N 700 -220 700 -160 {lab=nbias}
N 700 -160 760 -160 {lab=nbias}
N 800 -160 840 -160 {lab=vss}
N 800 -130 800 -80 {lab=nbias_low}
N 800 -80 800 130 {lab=nbias_low}
N 800 190 800 260 {lab=vss}
N 800 160 840 160 {lab=vss}
N 760 160 740 160 {lab=nbias}
N 1120 -480 1120 -430 {lab=vdd}
N 1120 -400 1160 -400 {lab=vdd}
N 1080 -400 1060 -400 {lab=in_boostp}
N 1120 -370 1120 -330 {lab=fold_p}
N 1120 -330 1120 -300 {lab=fold_p}
N 1120 -300 1360 -300 {lab=fold_p}
N 1120 -300 1120 -230 {lab=fold_p}
N 1120 -200 1160 -200 {lab=vdd}
N 1080 -200 1060 -200 {lab=vcasp}
N 1120 -170 1120 -120 {lab=out_p}
N 1120 -120 1180 -120 {lab=out_p}
N 1120 -120 1120 -80 {lab=out_p}
N 1120 -80 1120 -30 {lab=out_p}
N 1120 0 1160 0 {lab=vss}
N 1080 0 1060 0 {lab=nbias}
N 1120 30 1120 80 {lab=bottom_p}
N 1120 80 1120 130 {lab=bottom_p}
N 1120 160 1160 160 {lab=vss}
N 1080 160 1060 160 {lab=cm_ref}
N 1120 190 1120 260 {lab=vss}
N 1360 -300 1360 -30 {lab=fold_p}
N 1360 0 1400 0 {lab=vss}
N 1320 0 1300 0 {lab=in_p}
N 1360 30 1360 70 {lab=tail}
N 1360 70 1500 70 {lab=tail}
N 1500 70 1640 70 {lab=tail}
N 1640 70 1640 30 {lab=tail}
N 1640 0 1600 0 {lab=vss}
N 1680 0 1700 0 {lab=in_n}
N 1640 -30 1640 -300 {lab=fold_n}
N 1640 -300 1880 -300 {lab=fold_n}
N 1500 70 1500 100 {lab=tail}
N 1500 100 1500 130 {lab=tail}
N 1500 160 1540 160 {lab=vss}
N 1460 160 1440 160 {lab=ip_boostp}
N 1500 190 1500 260 {lab=vss}
N 1880 -480 1880 -430 {lab=vdd}
N 1880 -400 1840 -400 {lab=vdd}
N 1920 -400 1940 -400 {lab=in_boostp}
N 1880 -370 1880 -330 {lab=fold_n}
N 1880 -330 1880 -300 {lab=fold_n}
N 1880 -300 1880 -230 {lab=fold_n}
N 1880 -200 1840 -200 {lab=vdd}
N 1920 -200 1940 -200 {lab=vcasp}
N 1880 -170 1880 -120 {lab=out_n}
N 1880 -120 1820 -120 {lab=out_n}
N 1880 -120 1880 -80 {lab=out_n}
N 1880 -80 1880 -30 {lab=out_n}
N 1880 0 1840 0 {lab=vss}
N 1920 0 1940 0 {lab=nbias}
N 1880 30 1880 80 {lab=bottom_n}
N 1880 80 1880 130 {lab=bottom_n}
N 1880 160 1840 160 {lab=vss}
N 1920 160 1940 160 {lab=cm_ref}
N 1880 190 1880 260 {lab=vss}
N 2380 -480 2380 -430 {lab=vdd}
N 2380 -400 2420 -400 {lab=vdd}
N 2340 -400 2320 -400 {lab=in_boostp}
N 2380 -370 2380 -330 {lab=cm_tail1}
N 2380 -330 2380 -280 {lab=cm_tail1}
N 2260 -280 2380 -280 {lab=cm_tail1}
N 2380 -280 2500 -280 {lab=cm_tail1}
N 2260 -280 2260 -250 {lab=cm_tail1}
N 2500 -280 2500 -250 {lab=cm_tail1}
N 2260 -220 2300 -220 {lab=vdd}
N 2220 -220 2200 -220 {lab=sense_p}
N 2500 -220 2460 -220 {lab=vdd}
N 2540 -220 2600 -220 {lab=vcasp}
N 2600 -220 2660 -220 {lab=vcasp}
N 2700 -220 2740 -220 {lab=vdd}
N 2940 -220 2900 -220 {lab=vdd}
N 2980 -220 3000 -220 {lab=sense_n}
N 2820 -480 2820 -430 {lab=vdd}
N 2820 -400 2780 -400 {lab=vdd}
N 2860 -400 2880 -400 {lab=in_boostp}
N 2820 -370 2820 -330 {lab=cm_tail2}
N 2820 -330 2820 -280 {lab=cm_tail2}
N 2700 -280 2820 -280 {lab=cm_tail2}
N 2820 -280 2940 -280 {lab=cm_tail2}
N 2700 -280 2700 -250 {lab=cm_tail2}
N 2940 -280 2940 -250 {lab=cm_tail2}
N 2500 -190 2500 -120 {lab=cm_ref}
N 2500 -120 2600 -120 {lab=cm_ref}
N 2600 -120 2700 -120 {lab=cm_ref}
N 2700 -120 2700 -190 {lab=cm_ref}
N 2600 -120 2600 0 {lab=cm_ref}
N 2600 0 2660 0 {lab=cm_ref}
N 2600 0 2600 40 {lab=cm_ref}
N 2600 40 2600 100 {lab=cm_ref}
N 2600 100 2600 130 {lab=cm_ref}
N 2600 100 2500 100 {lab=cm_ref}
N 2500 100 2500 160 {lab=cm_ref}
N 2500 160 2560 160 {lab=cm_ref}
N 2600 160 2640 160 {lab=vss}
N 2600 190 2600 260 {lab=vss}
N 2260 -190 2260 0 {lab=cm_out}
N 2260 0 2320 0 {lab=cm_out}
N 2260 0 2260 40 {lab=cm_out}
N 2260 40 2260 100 {lab=cm_out}
N 2260 100 2260 130 {lab=cm_out}
N 2260 100 2160 100 {lab=cm_out}
N 2160 100 2160 160 {lab=cm_out}
N 2160 160 2220 160 {lab=cm_out}
N 2260 160 2300 160 {lab=vss}
N 2260 190 2260 260 {lab=vss}
N 2940 -190 2940 -120 {lab=cm_out}
C {ipin.sym} 0 -220 0 0 {name=p1 lab=in_p}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=in_n}
C {opin.sym} 3200 -220 0 0 {name=p3 lab=out_p}
C {opin.sym} 3200 -160 0 0 {name=p4 lab=out_n}
C {ipin.sym} 0 -100 0 0 {name=p5 lab=sense_p}
C {ipin.sym} 0 -40 0 0 {name=p6 lab=sense_n}
C {opin.sym} 3200 -100 0 0 {name=p7 lab=vcasp}
C {ipin.sym} 0 20 0 0 {name=p8 lab=ip_boostp}
C {opin.sym} 3200 -40 0 0 {name=p9 lab=in_boostp}
C {iopin.sym} 100 -480 0 1 {name=p10 lab=vdd}
C {iopin.sym} 100 260 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 -400 0 0 {name=mbias_p
nf=1
mult=1
W=4
L=0.5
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
model=pfet_01v8}
C {lab_pin.sym} 240 -400 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -280 0 0 {name=l2 sig_type=std_logic lab=in_boostp}
C {sky130_fd_pr/nfet_01v8.sym} 180 160 0 0 {name=mbias_n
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
C {lab_pin.sym} 240 160 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 40 0 0 {name=l4 sig_type=std_logic lab=ip_boostp}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=rvcasp
W=0.35
L=44
mult=1
spiceprefix=X
model=res_high_po}
C {lab_pin.sym} 440 -400 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 500 -320 0 1 {name=l6 sig_type=std_logic lab=vcasp_high}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -240 0 0 {name=mvcasp_diode
nf=1
mult=1
W=2.5
L=0.5
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116
nrs=0.116
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 540 -240 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -100 0 1 {name=l8 sig_type=std_logic lab=vcasp}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=mvcasp_load
nf=1
mult=1
W=2
L=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 540 160 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 160 0 0 {name=l10 sig_type=std_logic lab=ip_boostp}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=mnbias_load
nf=1
mult=1
W=2
L=0.5
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 840 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -400 0 0 {name=l12 sig_type=std_logic lab=in_boostp}
C {lab_pin.sym} 860 -300 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 780 -160 0 0 {name=mnbias_diode
nf=1
mult=1
W=1.25
L=0.5
ad=0.3625
pd=3.08
as=0.3625
ps=3.08
nrd=0.232
nrs=0.232
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 840 -160 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 800 -80 0 1 {name=l15 sig_type=std_logic lab=nbias_low}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=mnbias_triode
nf=1
mult=1
W=0.42
L=1.1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 840 160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 160 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=msource_p
nf=1
mult=1
W=4
L=0.5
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
model=pfet_01v8}
C {lab_pin.sym} 1160 -400 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -400 0 0 {name=l19 sig_type=std_logic lab=in_boostp}
C {lab_wire.sym} 1120 -300 0 1 {name=l20 sig_type=std_logic lab=fold_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=mpcas_p
nf=1
mult=1
W=2.5
L=0.5
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116
nrs=0.116
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 1160 -200 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -200 0 0 {name=l22 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1180 -120 0 1 {name=l23 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=mncas_p
nf=1
mult=1
W=1.25
L=0.5
ad=0.3625
pd=3.08
as=0.3625
ps=3.08
nrd=0.232
nrs=0.232
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1160 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 1120 80 0 1 {name=l26 sig_type=std_logic lab=bottom_p}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=msink_p
nf=1
mult=1
W=2
L=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1160 160 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 0 {name=l28 sig_type=std_logic lab=cm_ref}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=minp
nf=1
mult=1
W=1
L=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1400 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l30 sig_type=std_logic lab=in_p}
C {sky130_fd_pr/nfet_01v8.sym} 1660 0 0 1 {name=minn
nf=1
mult=1
W=1
L=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1600 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l32 sig_type=std_logic lab=in_n}
C {lab_wire.sym} 1500 70 0 0 {name=l33 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1480 160 0 0 {name=mtail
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
C {lab_pin.sym} 1540 160 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 160 0 0 {name=l35 sig_type=std_logic lab=ip_boostp}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 1 {name=msource_n
nf=1
mult=1
W=4
L=0.5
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
model=pfet_01v8}
C {lab_pin.sym} 1840 -400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -400 0 1 {name=l37 sig_type=std_logic lab=in_boostp}
C {lab_wire.sym} 1880 -300 0 0 {name=l38 sig_type=std_logic lab=fold_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 1 {name=mpcas_n
nf=1
mult=1
W=2.5
L=0.5
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116
nrs=0.116
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 1840 -200 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -200 0 1 {name=l40 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1820 -120 0 0 {name=l41 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 1 {name=mncas_n
nf=1
mult=1
W=1.25
L=0.5
ad=0.3625
pd=3.08
as=0.3625
ps=3.08
nrd=0.232
nrs=0.232
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1840 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l43 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 1880 80 0 0 {name=l44 sig_type=std_logic lab=bottom_n}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 1 {name=msink_n
nf=1
mult=1
W=2
L=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 1840 160 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 160 0 1 {name=l46 sig_type=std_logic lab=cm_ref}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -400 0 0 {name=mcm_tail1
nf=1
mult=1
W=2
L=0.5
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 2420 -400 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -400 0 0 {name=l48 sig_type=std_logic lab=in_boostp}
C {lab_wire.sym} 2380 -330 0 1 {name=l49 sig_type=std_logic lab=cm_tail1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -220 0 0 {name=mcm_outp
nf=1
mult=1
W=2
L=0.5
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 2300 -220 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 -220 0 0 {name=l51 sig_type=std_logic lab=sense_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -220 0 1 {name=mcm_refp
nf=1
mult=1
W=2
L=0.5
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 2460 -220 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2600 -220 0 0 {name=l53 sig_type=std_logic lab=vcasp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 -220 0 0 {name=mcm_refn
nf=1
mult=1
W=2
L=0.5
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 2740 -220 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 -220 0 1 {name=mcm_outn
nf=1
mult=1
W=2
L=0.5
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8_lvt}
C {lab_pin.sym} 2900 -220 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 -220 0 1 {name=l56 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 2940 -120 0 0 {name=l57 sig_type=std_logic lab=cm_out}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -400 0 1 {name=mcm_tail2
nf=1
mult=1
W=2
L=0.5
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=pfet_01v8}
C {lab_pin.sym} 2780 -400 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -400 0 1 {name=l59 sig_type=std_logic lab=in_boostp}
C {lab_wire.sym} 2820 -330 0 0 {name=l60 sig_type=std_logic lab=cm_tail2}
C {lab_pin.sym} 2660 0 0 1 {name=l61 sig_type=std_logic lab=cm_ref}
C {sky130_fd_pr/nfet_01v8.sym} 2580 160 0 0 {name=mcm_load_ref
nf=1
mult=1
W=2
L=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 2640 160 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l63 sig_type=std_logic lab=cm_out}
C {sky130_fd_pr/nfet_01v8.sym} 2240 160 0 0 {name=mcm_load_out
nf=1
mult=1
W=2
L=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
spiceprefix=X
model=nfet_01v8}
C {lab_pin.sym} 2300 160 0 1 {name=l64 sig_type=std_logic lab=vss}
