v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch} -60 -200 0 0 0.3 0.3 {}
T {dummies} 480 -200 0 0 0.3 0.3 {}
T {lvt, carries the lower
half of the range at ss_cold} -250 90 0 0 0.2 0.2 {}
T {lvt at minimum length, carries the
upper half, 4.2k worst at ss_cold
and 0.9 V} 110 90 0 0 0.2 0.2 {}
T {half size, on the b side, which faces
the summing node or the capacitor} 480 90 0 0 0.2 0.2 {}
N -360 60 -20 60 {lab=a}
N -20 30 -20 60 {lab=a}
N 220 30 220 60 {lab=a}
N -20 -30 -20 -60 {lab=b}
N 220 -60 500 -60 {lab=b}
N 500 -60 620 -60 {lab=b}
N 740 -60 860 -60 {lab=b}
N 220 -30 220 -60 {lab=b}
N 20 0 40 0 {lab=on}
N 180 0 160 0 {lab=on_b}
N -20 0 -120 0 {lab=vss}
N 220 0 320 0 {lab=vdd}
N 500 -30 500 -60 {lab=b}
N 500 30 500 60 {lab=b}
N 500 60 620 60 {lab=b}
N 620 60 740 60 {lab=b}
N 620 -60 620 60 {lab=b}
N 740 -30 740 -60 {lab=b}
N 740 30 740 60 {lab=b}
N 540 0 560 0 {lab=on_b}
N 700 0 680 0 {lab=on}
N 500 0 420 0 {lab=vss}
N 740 0 840 0 {lab=vdd}
N -20 60 220 60 {lab=a}
N -20 -60 220 -60 {lab=b}
N 620 -60 740 -60 {lab=b}
C {iopin.sym} -360 60 0 1 {name=p1 lab=a}
C {iopin.sym} 860 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -360 180 0 0 {name=p3 lab=on}
C {ipin.sym} -360 220 0 0 {name=p4 lab=on_b}
C {iopin.sym} -360 -180 0 1 {name=p5 lab=vdd}
C {iopin.sym} -360 -140 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 2 0 {name=mn nf=1 mult=1 W=2 L=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=mp nf=1 mult=1 W=5 L=0.35 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 40 0 0 1 {name=l1 sig_type=std_logic lab=on}
C {lab_pin.sym} 160 0 0 0 {name=l2 sig_type=std_logic lab=on_b}
C {lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 2 0 {name=mnd nf=1 mult=1 W=1 L=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=mpd nf=1 mult=1 W=2.5 L=0.35 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 560 0 0 1 {name=l5 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
