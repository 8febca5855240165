v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch for a tap, vcm or a bottom plate} -60 -260 0 0 0.3 0.3 {}
T {lvt, carries 0 V to about 0.9 V
at ss_cold, as in tgate} -250 150 0 0 0.2 0.2 {}
T {standard threshold, same size as in
tgate: carries the top of the range,
and off with its gate and one side
at vdd it does not leak when hot} 110 150 0 0 0.2 0.2 {}
T {native 4/0.5, a size the kit
bins: with mpl it carries the
middle, near 1 V at ss_cold;
off, it blocks mpl's leak
near vdd} 560 100 0 0 0.2 0.2 {}
T {lvt, as in tgate: with mna it
carries the middle; off, it
blocks mna's leak near 0 V} 560 -200 0 0 0.2 0.2 {}
N -360 120 -20 120 {lab=a}
N -20 30 -20 120 {lab=a}
N 220 30 220 120 {lab=a}
N -20 120 220 120 {lab=a}
N 220 120 460 120 {lab=a}
N 460 90 460 120 {lab=a}
N -20 -30 -20 -120 {lab=b}
N 220 -30 220 -120 {lab=b}
N -20 -120 220 -120 {lab=b}
N 220 -120 460 -120 {lab=b}
N 460 -120 860 -120 {lab=b}
N 460 -90 460 -120 {lab=b}
N 460 30 460 -30 {lab=mid}
N 20 0 40 0 {lab=on}
N 180 0 160 0 {lab=on_b}
N -20 0 -120 0 {lab=vss}
N 220 0 320 0 {lab=vdd}
N 500 60 520 60 {lab=on}
N 460 60 380 60 {lab=vss}
N 420 -60 400 -60 {lab=on_b}
N 460 -60 540 -60 {lab=vdd}
C {iopin.sym} -360 120 0 1 {name=p1 lab=a}
C {iopin.sym} 860 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -360 240 0 0 {name=p3 lab=on}
C {ipin.sym} -360 280 0 0 {name=p4 lab=on_b}
C {iopin.sym} -360 -240 0 1 {name=p5 lab=vdd}
C {iopin.sym} -360 -200 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 2 0 {name=mn nf=1 mult=1 W=2 L=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=mp nf=1 mult=1 W=5 L=0.35 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 480 60 2 0 {name=mna nf=1 mult=1 W=4 L=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_03v3_nvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -60 0 0 {name=mpl nf=1 mult=1 W=5 L=0.35 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 40 0 0 1 {name=l1 sig_type=std_logic lab=on}
C {lab_pin.sym} 160 0 0 0 {name=l2 sig_type=std_logic lab=on_b}
C {lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 60 0 1 {name=l5 sig_type=std_logic lab=on}
C {lab_pin.sym} 380 60 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -60 0 0 {name=l7 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 540 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l9 sig_type=std_logic lab=mid}
