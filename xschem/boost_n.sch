v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias diodes} 130 -560 0 0 0.3 0.3 {}
T {vcasn} 440 -560 0 0 0.3 0.3 {}
T {pbias} 740 -560 0 0 0.3 0.3 {}
T {booster} 1450 -560 0 0 0.3 0.3 {}
T {common-mode sense} 2300 -560 0 0 0.3 0.3 {}
T {10 uA} 210 -370 0 0 0.2 0.2 {}
T {10 uA} 210 190 0 0 0.2 0.2 {}
T {5 uA} 510 -370 0 0 0.2 0.2 {}
T {matches core cascode density} 510 -130 0 0 0.2 0.2 {}
T {0.20 V at 5 uA
tracks the constant-gm overdrive} 515 30 0 0 0.2 0.2 {}
T {0.20 V at 5 uA
gate on vss for a firm triode} 810 -370 0 0 0.2 0.2 {}
T {5 uA} 810 -210 0 0 0.2 0.2 {}
T {5 uA} 810 190 0 0 0.2 0.2 {}
T {5 uA, all under cmfb
for a tight common mode} 1130 -370 0 0 0.2 0.2 {}
T {5 uA} 1130 -210 0 0 0.2 0.2 {}
T {5 uA} 1130 -10 0 0 0.2 0.2 {}
T {10 uA} 1130 190 0 0 0.2 0.2 {}
T {10 uA} 1510 -370 0 0 0.2 0.2 {}
T {low gm keeps the crossover
under 150 MHz} 1370 -210 0 0 0.2 0.2 {}
T {5 uA} 1630 -210 0 1 0.2 0.2 {}
T {5 uA} 1870 -370 0 1 0.2 0.2 {}
T {5 uA} 1870 -210 0 1 0.2 0.2 {}
T {5 uA} 1870 -10 0 1 0.2 0.2 {}
T {10 uA} 1870 190 0 1 0.2 0.2 {}
T {5 uA} 2270 -370 0 0 0.2 0.2 {}
T {5 uA} 2610 -370 0 0 0.2 0.2 {}
T {low gm for
common-mode phase margin} 2270 30 0 0 0.2 0.2 {}
T {2.5 uA} 2490 30 0 1 0.2 0.2 {}
T {2.5 uA} 2710 30 0 0 0.2 0.2 {}
T {2.5 uA} 2930 30 0 1 0.2 0.2 {}
T {5 uA} 2390 190 0 0 0.2 0.2 {}
T {5 uA} 2810 190 0 1 0.2 0.2 {}
N 100 -480 200 -480 {lab=vdd}
N 200 -480 500 -480 {lab=vdd}
N 500 -480 800 -480 {lab=vdd}
N 800 -480 1120 -480 {lab=vdd}
N 1120 -480 1500 -480 {lab=vdd}
N 1500 -480 1880 -480 {lab=vdd}
N 1880 -480 2260 -480 {lab=vdd}
N 2260 -480 2600 -480 {lab=vdd}
N 100 260 200 260 {lab=vss}
N 200 260 500 260 {lab=vss}
N 500 260 800 260 {lab=vss}
N 800 260 1120 260 {lab=vss}
N 1120 260 1880 260 {lab=vss}
N 1880 260 2380 260 {lab=vss}
N 2380 260 2820 260 {lab=vss}
N 200 -480 200 -430 {lab=vdd}
N 200 -400 240 -400 {lab=vdd}
N 200 -370 200 -340 {lab=in_boostn}
N 200 -340 140 -340 {lab=in_boostn}
N 140 -340 140 -400 {lab=in_boostn}
N 140 -400 160 -400 {lab=in_boostn}
N 200 -340 200 -280 {lab=in_boostn}
N 200 190 200 260 {lab=vss}
N 200 160 240 160 {lab=vss}
N 200 130 200 100 {lab=ip_boostn}
N 200 100 130 100 {lab=ip_boostn}
N 130 100 130 160 {lab=ip_boostn}
N 130 160 160 160 {lab=ip_boostn}
N 200 100 200 40 {lab=ip_boostn}
N 500 -480 500 -430 {lab=vdd}
N 500 -400 540 -400 {lab=vdd}
N 460 -400 440 -400 {lab=in_boostn}
N 500 -370 500 -340 {lab=vcasn}
N 500 -340 500 -300 {lab=vcasn}
N 500 -300 560 -300 {lab=vcasn}
N 500 -300 500 -220 {lab=vcasn}
N 500 -220 500 -190 {lab=vcasn}
N 500 -220 400 -220 {lab=vcasn}
N 400 -220 400 -160 {lab=vcasn}
N 400 -160 460 -160 {lab=vcasn}
N 500 -160 540 -160 {lab=vss}
N 500 -130 500 -90 {lab=vcasn_low}
N 500 -90 500 -30 {lab=vcasn_low}
N 480 0 440 0 {lab=vss}
N 500 30 500 260 {lab=vss}
N 800 -480 800 -430 {lab=vdd}
N 800 -400 840 -400 {lab=vdd}
N 760 -400 740 -400 {lab=vss}
N 800 -370 800 -320 {lab=pbias_high}
N 800 -320 800 -270 {lab=pbias_high}
N 800 -240 840 -240 {lab=vdd}
N 800 -210 800 -180 {lab=pbias}
N 800 -180 740 -180 {lab=pbias}
N 740 -180 740 -240 {lab=pbias}
N 740 -240 760 -240 {lab=pbias}
N 800 -180 800 -100 {lab=pbias}
N 800 -100 860 -100 {lab=pbias}
N 800 -100 800 -60 {lab=pbias}
N 800 -60 800 130 {lab=pbias}
N 800 190 800 260 {lab=vss}
N 800 160 840 160 {lab=vss}
N 760 160 740 160 {lab=ip_boostn}
N 1120 -480 1120 -430 {lab=vdd}
N 1120 -400 1160 -400 {lab=vdd}
N 1080 -400 1060 -400 {lab=cm_ref}
N 1120 -370 1120 -320 {lab=top_p}
N 1120 -320 1120 -270 {lab=top_p}
N 1120 -240 1160 -240 {lab=vdd}
N 1080 -240 1060 -240 {lab=pbias}
N 1120 -210 1120 -160 {lab=out_p}
N 1120 -160 1180 -160 {lab=out_p}
N 1120 -160 1120 -120 {lab=out_p}
N 1120 -120 1120 -70 {lab=out_p}
N 1120 -40 1160 -40 {lab=vss}
N 1080 -40 1060 -40 {lab=vcasn}
N 1120 -10 1120 60 {lab=fold_p}
N 1120 60 1360 60 {lab=fold_p}
N 1120 60 1120 130 {lab=fold_p}
N 1120 160 1160 160 {lab=vss}
N 1080 160 1060 160 {lab=ip_boostn}
N 1120 190 1120 260 {lab=vss}
N 1500 -480 1500 -430 {lab=vdd}
N 1500 -400 1540 -400 {lab=vdd}
N 1460 -400 1440 -400 {lab=in_boostn}
N 1500 -370 1500 -350 {lab=tail}
N 1500 -350 1500 -300 {lab=tail}
N 1360 -300 1500 -300 {lab=tail}
N 1500 -300 1640 -300 {lab=tail}
N 1360 -300 1360 -270 {lab=tail}
N 1360 -240 1400 -240 {lab=tail}
N 1320 -240 1300 -240 {lab=in_p}
N 1360 -210 1360 60 {lab=fold_p}
N 1640 -300 1640 -270 {lab=tail}
N 1640 -240 1600 -240 {lab=tail}
N 1680 -240 1700 -240 {lab=in_n}
N 1640 -210 1640 60 {lab=fold_n}
N 1640 60 1880 60 {lab=fold_n}
N 1880 -480 1880 -430 {lab=vdd}
N 1880 -400 1840 -400 {lab=vdd}
N 1920 -400 1940 -400 {lab=cm_ref}
N 1880 -370 1880 -320 {lab=top_n}
N 1880 -320 1880 -270 {lab=top_n}
N 1880 -240 1840 -240 {lab=vdd}
N 1920 -240 1940 -240 {lab=pbias}
N 1880 -210 1880 -160 {lab=out_n}
N 1880 -160 1820 -160 {lab=out_n}
N 1880 -160 1880 -120 {lab=out_n}
N 1880 -120 1880 -70 {lab=out_n}
N 1880 -40 1840 -40 {lab=vss}
N 1920 -40 1940 -40 {lab=vcasn}
N 1880 -10 1880 60 {lab=fold_n}
N 1880 60 1880 130 {lab=fold_n}
N 1880 160 1840 160 {lab=vss}
N 1920 160 1940 160 {lab=ip_boostn}
N 1880 190 1880 260 {lab=vss}
N 2260 -480 2260 -430 {lab=vdd}
N 2260 -400 2300 -400 {lab=vdd}
N 2260 -370 2260 -340 {lab=cm_out}
N 2260 -340 2200 -340 {lab=cm_out}
N 2200 -340 2200 -400 {lab=cm_out}
N 2200 -400 2220 -400 {lab=cm_out}
N 2260 -340 2260 -180 {lab=cm_out}
N 2260 -180 2320 -180 {lab=cm_out}
N 2260 -180 2260 -140 {lab=cm_out}
N 2260 -140 2260 -30 {lab=cm_out}
N 2260 0 2300 0 {lab=vss}
N 2220 0 2200 0 {lab=sense_p}
N 2260 30 2260 70 {lab=cm_tail1}
N 2260 70 2380 70 {lab=cm_tail1}
N 2380 70 2500 70 {lab=cm_tail1}
N 2500 70 2500 30 {lab=cm_tail1}
N 2380 70 2380 100 {lab=cm_tail1}
N 2380 100 2380 130 {lab=cm_tail1}
N 2500 0 2460 0 {lab=vss}
N 2540 0 2600 0 {lab=vcasn}
N 2600 0 2660 0 {lab=vcasn}
N 2500 -30 2500 -100 {lab=cm_ref}
N 2500 -100 2600 -100 {lab=cm_ref}
N 2600 -100 2700 -100 {lab=cm_ref}
N 2700 -100 2700 -30 {lab=cm_ref}
N 2700 0 2740 0 {lab=vss}
N 2700 30 2700 70 {lab=cm_tail2}
N 2700 70 2820 70 {lab=cm_tail2}
N 2820 70 2940 70 {lab=cm_tail2}
N 2940 70 2940 30 {lab=cm_tail2}
N 2820 70 2820 100 {lab=cm_tail2}
N 2820 100 2820 130 {lab=cm_tail2}
N 2940 0 2900 0 {lab=vss}
N 2980 0 3000 0 {lab=sense_n}
N 2940 -30 2940 -100 {lab=cm_out}
N 2600 -480 2600 -430 {lab=vdd}
N 2600 -400 2640 -400 {lab=vdd}
N 2600 -370 2600 -340 {lab=cm_ref}
N 2600 -340 2540 -340 {lab=cm_ref}
N 2540 -340 2540 -400 {lab=cm_ref}
N 2540 -400 2560 -400 {lab=cm_ref}
N 2600 -340 2600 -240 {lab=cm_ref}
N 2600 -240 2660 -240 {lab=cm_ref}
N 2600 -240 2600 -200 {lab=cm_ref}
N 2600 -200 2600 -100 {lab=cm_ref}
N 2380 160 2420 160 {lab=vss}
N 2340 160 2320 160 {lab=ip_boostn}
N 2380 190 2380 260 {lab=vss}
N 2820 160 2780 160 {lab=vss}
N 2860 160 2880 160 {lab=ip_boostn}
N 2820 190 2820 260 {lab=vss}
C {ipin.sym} 0 -220 0 0 {name=p1 lab=in_p}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=in_n}
C {opin.sym} 3200 -220 0 0 {name=p3 lab=out_p}
C {opin.sym} 3200 -160 0 0 {name=p4 lab=out_n}
C {ipin.sym} 0 -100 0 0 {name=p5 lab=sense_p}
C {ipin.sym} 0 -40 0 0 {name=p6 lab=sense_n}
C {opin.sym} 3200 -100 0 0 {name=p7 lab=vcasn}
C {ipin.sym} 0 20 0 0 {name=p8 lab=ip_boostn}
C {opin.sym} 3200 -40 0 0 {name=p9 lab=in_boostn}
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
C {lab_pin.sym} 200 -280 0 0 {name=l2 sig_type=std_logic lab=in_boostn}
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
C {lab_pin.sym} 200 40 0 0 {name=l4 sig_type=std_logic lab=ip_boostn}
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 0 {name=mvcasn_load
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
C {lab_pin.sym} 540 -400 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -400 0 0 {name=l6 sig_type=std_logic lab=in_boostn}
C {lab_pin.sym} 560 -300 0 1 {name=l7 sig_type=std_logic lab=vcasn}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=mvcasn_diode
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
C {lab_pin.sym} 540 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=rvcasn
W=0.35
L=44
mult=1
spiceprefix=X
model=res_high_po}
C {lab_pin.sym} 440 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=mpbias_triode
nf=1
mult=1
W=0.42
L=1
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
model=pfet_01v8}
C {lab_pin.sym} 840 -400 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -400 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -240 0 0 {name=mpbias_diode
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
C {lab_pin.sym} 840 -240 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -100 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=mpbias_load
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
C {lab_pin.sym} 840 160 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 160 0 0 {name=l15 sig_type=std_logic lab=ip_boostn}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=msource_p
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
C {lab_pin.sym} 1160 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -400 0 0 {name=l17 sig_type=std_logic lab=cm_ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -240 0 0 {name=mpcas_p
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
C {lab_pin.sym} 1160 -240 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -240 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 -160 0 1 {name=l20 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -40 0 0 {name=mncas_p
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
C {lab_pin.sym} 1160 -40 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -40 0 0 {name=l22 sig_type=std_logic lab=vcasn}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=msink_p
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
C {lab_pin.sym} 1160 160 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 0 {name=l24 sig_type=std_logic lab=ip_boostn}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -400 0 0 {name=mtail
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
C {lab_pin.sym} 1540 -400 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -400 0 0 {name=l26 sig_type=std_logic lab=in_boostn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -240 0 0 {name=minp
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
model=pfet_01v8_lvt}
C {lab_pin.sym} 1400 -240 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 -240 0 0 {name=l28 sig_type=std_logic lab=in_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -240 0 1 {name=minn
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
model=pfet_01v8_lvt}
C {lab_pin.sym} 1600 -240 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1700 -240 0 1 {name=l30 sig_type=std_logic lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 1 {name=msource_n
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
C {lab_pin.sym} 1840 -400 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -400 0 1 {name=l32 sig_type=std_logic lab=cm_ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -240 0 1 {name=mpcas_n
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
C {lab_pin.sym} 1840 -240 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -240 0 1 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 -160 0 0 {name=l35 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -40 0 1 {name=mncas_n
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
C {lab_pin.sym} 1840 -40 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -40 0 1 {name=l37 sig_type=std_logic lab=vcasn}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 1 {name=msink_n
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
C {lab_pin.sym} 1840 160 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 160 0 1 {name=l39 sig_type=std_logic lab=ip_boostn}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -400 0 0 {name=mcm_load_out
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
C {lab_pin.sym} 2300 -400 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -180 0 1 {name=l41 sig_type=std_logic lab=cm_out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 0 0 0 {name=mcm_outp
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
model=nfet_01v8_lvt}
C {lab_pin.sym} 2300 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 0 0 0 {name=l43 sig_type=std_logic lab=sense_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 0 0 1 {name=mcm_refp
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
model=nfet_01v8_lvt}
C {lab_pin.sym} 2460 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2600 0 0 0 {name=l45 sig_type=std_logic lab=vcasn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 0 0 0 {name=mcm_refn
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
model=nfet_01v8_lvt}
C {lab_pin.sym} 2740 0 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 0 0 1 {name=mcm_outn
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
model=nfet_01v8_lvt}
C {lab_pin.sym} 2900 0 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 0 0 1 {name=l48 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 2940 -100 0 0 {name=l49 sig_type=std_logic lab=cm_out}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -400 0 0 {name=mcm_load_ref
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
C {lab_pin.sym} 2640 -400 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 -240 0 1 {name=l51 sig_type=std_logic lab=cm_ref}
C {sky130_fd_pr/nfet_01v8.sym} 2360 160 0 0 {name=mcm_tail1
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
C {lab_pin.sym} 2420 160 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 160 0 0 {name=l53 sig_type=std_logic lab=ip_boostn}
C {sky130_fd_pr/nfet_01v8.sym} 2840 160 0 1 {name=mcm_tail2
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
C {lab_pin.sym} 2780 160 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 160 0 1 {name=l55 sig_type=std_logic lab=ip_boostn}
C {lab_wire.sym} 1120 -320 0 0 {name=l56 sig_type=std_logic lab=top_p}
C {lab_wire.sym} 1880 -320 0 1 {name=l57 sig_type=std_logic lab=top_n}
C {lab_wire.sym} 1120 60 0 1 {name=l58 sig_type=std_logic lab=fold_p}
C {lab_wire.sym} 1880 60 0 0 {name=l59 sig_type=std_logic lab=fold_n}
C {lab_wire.sym} 1500 -300 0 0 {name=l60 sig_type=std_logic lab=tail}
C {lab_wire.sym} 500 -90 0 1 {name=l61 sig_type=std_logic lab=vcasn_low}
C {lab_wire.sym} 800 -320 0 1 {name=l62 sig_type=std_logic lab=pbias_high}
C {lab_wire.sym} 2380 100 0 1 {name=l63 sig_type=std_logic lab=cm_tail1}
C {lab_wire.sym} 2820 100 0 0 {name=l64 sig_type=std_logic lab=cm_tail2}
