v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up} 200 -70 0 0 0.3 0.3 {}
T {beta multiplier} 820 -70 0 0 0.3 0.3 {}
T {pmos cascode bias} 2080 -70 0 0 0.3 0.3 {}
T {nmos reference} 2400 -70 0 0 0.3 0.3 {}
T {nmos cascode bias} 2740 -70 0 0 0.3 0.3 {}
T {sourcing outputs} 3260 -70 0 0 0.3 0.3 {}
T {sinking outputs} 3340 950 0 0 0.3 0.3 {}
T {quarter of the core current} 375 102 0 1 0.2 0.2 {}
T {cascoded, so pg alone cannot end the start} 375 232 0 1 0.2 0.2 {}
T {strong only while vpc is near vdd} 375 682 0 1 0.2 0.2 {}
T {injects into the reference diode} 205 412 0 0 0.2 0.2 {}
T {lvt, headroom for the nmos cascode} 1130 64 0 1 0.2 0.2 {}
T {wide, ngc low for the pmos cascode} 800 552 0 0 0.2 0.2 {}
T {input pair current density} 800 682 0 0 0.2 0.2 {}
T {m2 drain held at m1 drain} 1135 552 0 1 0.2 0.2 {}
T {four units of m1, gm of m1 = 1/r} 1135 682 0 1 0.2 0.2 {}
T {10 uA at tt} 1140 790 0 1 0.2 0.2 {}
T {0.3 V across the mirrors} 2140 102 0 1 0.2 0.2 {}
T {0.3 V across the mirrors} 2780 682 0 1 0.2 0.2 {}
T {10 uA} 3055 102 0 1 0.2 0.2 {}
T {10 uA} 3335 102 0 1 0.2 0.2 {}
T {10 uA} 3615 102 0 1 0.2 0.2 {}
T {10 uA} 3895 102 0 1 0.2 0.2 {}
T {10 uA} 3195 682 0 1 0.2 0.2 {}
T {10 uA} 3475 682 0 1 0.2 0.2 {}
T {10 uA} 3755 682 0 1 0.2 0.2 {}
N 0 0 440 0 {lab=vdd}
N 440 0 540 0 {lab=vdd}
N 540 0 640 0 {lab=vdd}
N 640 0 740 0 {lab=vdd}
N 740 0 1200 0 {lab=vdd}
N 1200 0 1300 0 {lab=vdd}
N 1300 0 2220 0 {lab=vdd}
N 2220 0 2320 0 {lab=vdd}
N 2320 0 2520 0 {lab=vdd}
N 2520 0 2620 0 {lab=vdd}
N 2620 0 2860 0 {lab=vdd}
N 2860 0 2960 0 {lab=vdd}
N 2960 0 3120 0 {lab=vdd}
N 3120 0 3220 0 {lab=vdd}
N 3220 0 3400 0 {lab=vdd}
N 3400 0 3500 0 {lab=vdd}
N 3500 0 3680 0 {lab=vdd}
N 3680 0 3780 0 {lab=vdd}
N 3780 0 3960 0 {lab=vdd}
N 3960 0 4060 0 {lab=vdd}
N 0 910 440 910 {lab=vss}
N 440 910 540 910 {lab=vss}
N 540 910 640 910 {lab=vss}
N 640 910 740 910 {lab=vss}
N 740 910 1150 910 {lab=vss}
N 1150 910 1200 910 {lab=vss}
N 1200 910 1300 910 {lab=vss}
N 1300 910 1520 910 {lab=vss}
N 1520 910 1740 910 {lab=vss}
N 1740 910 1960 910 {lab=vss}
N 1960 910 2220 910 {lab=vss}
N 2220 910 2320 910 {lab=vss}
N 2320 910 2520 910 {lab=vss}
N 2520 910 2620 910 {lab=vss}
N 2620 910 2860 910 {lab=vss}
N 2860 910 2960 910 {lab=vss}
N 2960 910 3260 910 {lab=vss}
N 3260 910 3360 910 {lab=vss}
N 3360 910 3540 910 {lab=vss}
N 3540 910 3640 910 {lab=vss}
N 3640 910 3820 910 {lab=vss}
N 3820 910 3920 910 {lab=vss}
N 0 340 40 340 {lab=vdd_start}
N 40 340 140 340 {lab=vdd_start}
N 40 340 40 400 {lab=vdd_start}
N 40 400 140 400 {lab=vdd_start}
N 140 340 140 370 {lab=vdd_start}
N 140 430 140 470 {lab=ngc}
N 180 400 440 400 {lab=sense}
N 440 0 440 60 {lab=vdd}
N 440 120 440 150 {lab=xs}
N 440 150 440 190 {lab=xs}
N 440 250 440 330 {lab=sense}
N 440 330 440 400 {lab=sense}
N 440 400 440 640 {lab=sense}
N 440 700 440 910 {lab=vss}
N 380 90 400 90 {lab=pg}
N 380 220 400 220 {lab=vpc}
N 380 670 400 670 {lab=vpc}
N 440 90 540 90 {lab=vdd}
N 440 220 540 220 {lab=vdd}
N 540 0 540 90 {lab=vdd}
N 540 90 540 220 {lab=vdd}
N 440 670 540 670 {lab=vss}
N 540 670 540 910 {lab=vss}
N 740 0 740 60 {lab=vdd}
N 740 120 740 150 {lab=x4}
N 740 150 740 190 {lab=x4}
N 740 250 740 480 {lab=ngc}
N 740 480 740 510 {lab=ngc}
N 740 480 810 480 {lab=ngc}
N 810 480 810 540 {lab=ngc}
N 780 540 810 540 {lab=ngc}
N 810 540 1160 540 {lab=ngc}
N 740 570 740 605 {lab=ng}
N 740 605 740 640 {lab=ng}
N 740 605 810 605 {lab=ng}
N 810 605 810 670 {lab=ng}
N 780 670 810 670 {lab=ng}
N 810 670 1160 670 {lab=ng}
N 740 700 740 910 {lab=vss}
N 780 90 1090 90 {lab=pg}
N 1090 90 1160 90 {lab=pg}
N 780 220 800 220 {lab=vpc}
N 740 90 640 90 {lab=vdd}
N 740 220 640 220 {lab=vdd}
N 640 0 640 90 {lab=vdd}
N 640 90 640 220 {lab=vdd}
N 740 540 640 540 {lab=vss}
N 740 670 640 670 {lab=vss}
N 640 540 640 670 {lab=vss}
N 640 670 640 910 {lab=vss}
N 1200 0 1200 60 {lab=vdd}
N 1200 120 1200 150 {lab=x3}
N 1200 150 1200 190 {lab=x3}
N 1200 250 1200 280 {lab=pg}
N 1200 280 1200 510 {lab=pg}
N 1200 280 1090 280 {lab=pg}
N 1090 90 1090 280 {lab=pg}
N 1140 220 1160 220 {lab=vpc}
N 1200 570 1200 610 {lab=y2}
N 1200 610 1200 640 {lab=y2}
N 1200 610 1420 610 {lab=y2}
N 1420 610 1640 610 {lab=y2}
N 1640 610 1860 610 {lab=y2}
N 1420 610 1420 640 {lab=y2}
N 1640 610 1640 640 {lab=y2}
N 1860 610 1860 640 {lab=y2}
N 1200 700 1200 730 {lab=rs}
N 1200 730 1200 770 {lab=rs}
N 1200 730 1420 730 {lab=rs}
N 1420 730 1640 730 {lab=rs}
N 1640 730 1860 730 {lab=rs}
N 1420 700 1420 730 {lab=rs}
N 1640 700 1640 730 {lab=rs}
N 1860 700 1860 730 {lab=rs}
N 1200 830 1200 910 {lab=vss}
N 1180 800 1150 800 {lab=vss}
N 1150 800 1150 910 {lab=vss}
N 1200 90 1300 90 {lab=vdd}
N 1200 220 1300 220 {lab=vdd}
N 1300 0 1300 90 {lab=vdd}
N 1300 90 1300 220 {lab=vdd}
N 1200 540 1300 540 {lab=vss}
N 1200 670 1300 670 {lab=vss}
N 1300 540 1300 670 {lab=vss}
N 1300 670 1300 910 {lab=vss}
N 1360 670 1380 670 {lab=ng}
N 1420 670 1520 670 {lab=vss}
N 1520 670 1520 910 {lab=vss}
N 1580 670 1600 670 {lab=ng}
N 1640 670 1740 670 {lab=vss}
N 1740 670 1740 910 {lab=vss}
N 1800 670 1820 670 {lab=ng}
N 1860 670 1960 670 {lab=vss}
N 1960 670 1960 910 {lab=vss}
N 2220 0 2220 60 {lab=vdd}
N 2220 120 2220 150 {lab=vpc}
N 2220 150 2220 330 {lab=vpc}
N 2220 330 2220 640 {lab=vpc}
N 2220 150 2150 150 {lab=vpc}
N 2150 150 2150 90 {lab=vpc}
N 2150 90 2180 90 {lab=vpc}
N 2160 670 2180 670 {lab=ng}
N 2220 700 2220 910 {lab=vss}
N 2220 90 2320 90 {lab=vdd}
N 2320 0 2320 90 {lab=vdd}
N 2220 670 2320 670 {lab=vss}
N 2320 670 2320 910 {lab=vss}
N 2520 0 2520 60 {lab=vdd}
N 2520 120 2520 150 {lab=x5}
N 2520 150 2520 190 {lab=x5}
N 2520 250 2520 330 {lab=ngo}
N 2520 330 2520 400 {lab=ngo}
N 2520 400 2520 510 {lab=ngo}
N 2410 330 2520 330 {lab=ngo}
N 2410 330 2410 670 {lab=ngo}
N 2410 670 2480 670 {lab=ngo}
N 2520 570 2520 605 {lab=y5}
N 2520 605 2520 640 {lab=y5}
N 2520 700 2520 910 {lab=vss}
N 2460 90 2480 90 {lab=pg}
N 2460 220 2480 220 {lab=vpc}
N 2460 540 2480 540 {lab=vnc}
N 2520 90 2620 90 {lab=vdd}
N 2520 220 2620 220 {lab=vdd}
N 2620 0 2620 90 {lab=vdd}
N 2620 90 2620 220 {lab=vdd}
N 2520 540 2620 540 {lab=vss}
N 2520 670 2620 670 {lab=vss}
N 2620 540 2620 670 {lab=vss}
N 2620 670 2620 910 {lab=vss}
N 2860 0 2860 60 {lab=vdd}
N 2860 120 2860 150 {lab=x6}
N 2860 150 2860 190 {lab=x6}
N 2860 250 2860 400 {lab=vnc}
N 2860 400 2860 610 {lab=vnc}
N 2860 610 2860 640 {lab=vnc}
N 2860 610 2790 610 {lab=vnc}
N 2790 610 2790 670 {lab=vnc}
N 2790 670 2820 670 {lab=vnc}
N 2860 700 2860 910 {lab=vss}
N 2800 90 2820 90 {lab=pg}
N 2800 220 2820 220 {lab=vpc}
N 2860 90 2960 90 {lab=vdd}
N 2860 220 2960 220 {lab=vdd}
N 2960 0 2960 90 {lab=vdd}
N 2960 90 2960 220 {lab=vdd}
N 2860 670 2960 670 {lab=vss}
N 2960 670 2960 910 {lab=vss}
N 3120 0 3120 60 {lab=vdd}
N 3120 120 3120 150 {lab=xo1}
N 3120 150 3120 190 {lab=xo1}
N 3120 250 3120 370 {lab=ip_tail}
N 3120 370 4200 370 {lab=ip_tail}
N 3060 90 3080 90 {lab=pg}
N 3060 220 3080 220 {lab=vpc}
N 3120 90 3220 90 {lab=vdd}
N 3120 220 3220 220 {lab=vdd}
N 3220 0 3220 90 {lab=vdd}
N 3220 90 3220 220 {lab=vdd}
N 3400 0 3400 60 {lab=vdd}
N 3400 120 3400 150 {lab=xo2}
N 3400 150 3400 190 {lab=xo2}
N 3400 250 3400 340 {lab=ip_sink}
N 3400 340 4200 340 {lab=ip_sink}
N 3340 90 3360 90 {lab=pg}
N 3340 220 3360 220 {lab=vpc}
N 3400 90 3500 90 {lab=vdd}
N 3400 220 3500 220 {lab=vdd}
N 3500 0 3500 90 {lab=vdd}
N 3500 90 3500 220 {lab=vdd}
N 3680 0 3680 60 {lab=vdd}
N 3680 120 3680 150 {lab=xo3}
N 3680 150 3680 190 {lab=xo3}
N 3680 250 3680 310 {lab=ip_boostn}
N 3680 310 4200 310 {lab=ip_boostn}
N 3620 90 3640 90 {lab=pg}
N 3620 220 3640 220 {lab=vpc}
N 3680 90 3780 90 {lab=vdd}
N 3680 220 3780 220 {lab=vdd}
N 3780 0 3780 90 {lab=vdd}
N 3780 90 3780 220 {lab=vdd}
N 3960 0 3960 60 {lab=vdd}
N 3960 120 3960 150 {lab=xo4}
N 3960 150 3960 190 {lab=xo4}
N 3960 250 3960 280 {lab=ip_boostp}
N 3960 280 4200 280 {lab=ip_boostp}
N 3900 90 3920 90 {lab=pg}
N 3900 220 3920 220 {lab=vpc}
N 3960 90 4060 90 {lab=vdd}
N 3960 220 4060 220 {lab=vdd}
N 4060 0 4060 90 {lab=vdd}
N 4060 90 4060 220 {lab=vdd}
N 3260 510 3260 400 {lab=in_source}
N 3260 400 4200 400 {lab=in_source}
N 3260 570 3260 605 {lab=yo1}
N 3260 605 3260 640 {lab=yo1}
N 3260 700 3260 910 {lab=vss}
N 3200 540 3220 540 {lab=vnc}
N 3200 670 3220 670 {lab=ngo}
N 3260 540 3360 540 {lab=vss}
N 3260 670 3360 670 {lab=vss}
N 3360 540 3360 670 {lab=vss}
N 3360 670 3360 910 {lab=vss}
N 3540 510 3540 430 {lab=in_boostn}
N 3540 430 4200 430 {lab=in_boostn}
N 3540 570 3540 605 {lab=yo2}
N 3540 605 3540 640 {lab=yo2}
N 3540 700 3540 910 {lab=vss}
N 3480 540 3500 540 {lab=vnc}
N 3480 670 3500 670 {lab=ngo}
N 3540 540 3640 540 {lab=vss}
N 3540 670 3640 670 {lab=vss}
N 3640 540 3640 670 {lab=vss}
N 3640 670 3640 910 {lab=vss}
N 3820 510 3820 460 {lab=in_boostp}
N 3820 460 4200 460 {lab=in_boostp}
N 3820 570 3820 605 {lab=yo3}
N 3820 605 3820 640 {lab=yo3}
N 3820 700 3820 910 {lab=vss}
N 3760 540 3780 540 {lab=vnc}
N 3760 670 3780 670 {lab=ngo}
N 3820 540 3920 540 {lab=vss}
N 3820 670 3920 670 {lab=vss}
N 3920 540 3920 670 {lab=vss}
N 3920 670 3920 910 {lab=vss}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 910 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 340 0 1 {name=p3 lab=vdd_start}
C {opin.sym} 4200 370 0 0 {name=p4 lab=ip_tail}
C {opin.sym} 4200 340 0 0 {name=p5 lab=ip_sink}
C {opin.sym} 4200 400 0 0 {name=p6 lab=in_source}
C {opin.sym} 4200 310 0 0 {name=p7 lab=ip_boostn}
C {opin.sym} 4200 430 0 0 {name=p8 lab=in_boostn}
C {opin.sym} 4200 280 0 0 {name=p9 lab=ip_boostp}
C {opin.sym} 4200 460 0 0 {name=p10 lab=in_boostp}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 1 {name=ms nf=1 mult=1 W=0.42 L=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 140 470 0 0 {name=l1 sig_type=std_logic lab=ngc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 90 0 0 {name=mps nf=1 mult=1 W=2 L=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 220 0 0 {name=mpsc nf=1 mult=1 W=2 L=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8.sym} 420 670 0 0 {name=mpd nf=1 mult=1 W=0.42 L=10 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 380 90 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 220 0 0 {name=l3 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 380 670 0 0 {name=l4 sig_type=std_logic lab=vpc}
C {lab_wire.sym} 440 170 0 0 {name=l5 sig_type=std_logic lab=xs}
C {lab_wire.sym} 440 500 0 0 {name=l6 sig_type=std_logic lab=sense}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 90 0 1 {name=mp4 nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 220 0 1 {name=mp4c nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 540 0 1 {name=mn1c nf=1 mult=1 W=24 L=0.15 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 670 0 1 {name=m1 nf=1 mult=1 W=4 L=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 800 220 0 1 {name=l7 sig_type=std_logic lab=vpc}
C {lab_wire.sym} 740 170 0 1 {name=l8 sig_type=std_logic lab=x4}
C {lab_wire.sym} 740 300 0 1 {name=l9 sig_type=std_logic lab=ngc}
C {lab_wire.sym} 950 90 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_wire.sym} 950 670 0 0 {name=l11 sig_type=std_logic lab=ng}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 90 0 0 {name=mp3 nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 220 0 0 {name=mp3c nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 540 0 0 {name=mn2c nf=1 mult=1 W=24 L=0.15 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 670 0 0 {name=m2a nf=1 mult=1 W=4 L=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 670 0 0 {name=m2b nf=1 mult=1 W=4 L=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 670 0 0 {name=m2c nf=1 mult=1 W=4 L=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 670 0 0 {name=m2d nf=1 mult=1 W=4 L=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=rref W=1.41 L=26 mult=1 spiceprefix=X model=res_high_po}
C {lab_pin.sym} 1140 220 0 0 {name=l12 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1360 670 0 0 {name=l13 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1580 670 0 0 {name=l14 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1800 670 0 0 {name=l15 sig_type=std_logic lab=ng}
C {lab_wire.sym} 1200 170 0 0 {name=l16 sig_type=std_logic lab=x3}
C {lab_wire.sym} 1360 610 0 0 {name=l17 sig_type=std_logic lab=y2}
C {lab_wire.sym} 1360 730 0 0 {name=l18 sig_type=std_logic lab=rs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 90 0 0 {name=mpc nf=1 mult=1 W=1.2 L=2 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 670 0 0 {name=mna nf=1 mult=1 W=4 L=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 2160 670 0 0 {name=l19 sig_type=std_logic lab=ng}
C {lab_wire.sym} 2220 450 0 1 {name=l20 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 90 0 0 {name=mp5 nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 220 0 0 {name=mp5c nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8.sym} 2500 540 0 0 {name=mnrc nf=1 mult=1 W=2 L=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 2500 670 0 0 {name=mnr nf=1 mult=1 W=2 L=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2460 90 0 0 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2460 220 0 0 {name=l22 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2460 540 0 0 {name=l23 sig_type=std_logic lab=vnc}
C {lab_wire.sym} 2520 170 0 0 {name=l24 sig_type=std_logic lab=x5}
C {lab_wire.sym} 2520 450 0 1 {name=l25 sig_type=std_logic lab=ngo}
C {lab_wire.sym} 2520 625 0 0 {name=l26 sig_type=std_logic lab=y5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 90 0 0 {name=mp6 nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 220 0 0 {name=mp6c nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8.sym} 2840 670 0 0 {name=mnc nf=1 mult=1 W=0.42 L=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2800 90 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2800 220 0 0 {name=l28 sig_type=std_logic lab=vpc}
C {lab_wire.sym} 2860 170 0 0 {name=l29 sig_type=std_logic lab=x6}
C {lab_wire.sym} 2860 450 0 1 {name=l30 sig_type=std_logic lab=vnc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 90 0 0 {name=mpo1 nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 220 0 0 {name=mpo1c nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 3060 90 0 0 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3060 220 0 0 {name=l32 sig_type=std_logic lab=vpc}
C {lab_wire.sym} 3120 170 0 0 {name=l33 sig_type=std_logic lab=xo1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 90 0 0 {name=mpo2 nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 220 0 0 {name=mpo2c nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 3340 90 0 0 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3340 220 0 0 {name=l35 sig_type=std_logic lab=vpc}
C {lab_wire.sym} 3400 170 0 0 {name=l36 sig_type=std_logic lab=xo2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 90 0 0 {name=mpo3 nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 220 0 0 {name=mpo3c nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 3620 90 0 0 {name=l37 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3620 220 0 0 {name=l38 sig_type=std_logic lab=vpc}
C {lab_wire.sym} 3680 170 0 0 {name=l39 sig_type=std_logic lab=xo3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3940 90 0 0 {name=mpo4 nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3940 220 0 0 {name=mpo4c nf=1 mult=1 W=8 L=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 3900 90 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3900 220 0 0 {name=l41 sig_type=std_logic lab=vpc}
C {lab_wire.sym} 3960 170 0 0 {name=l42 sig_type=std_logic lab=xo4}
C {sky130_fd_pr/nfet_01v8.sym} 3240 540 0 0 {name=mno1c nf=1 mult=1 W=2 L=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 3240 670 0 0 {name=mno1 nf=1 mult=1 W=2 L=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 3200 540 0 0 {name=l43 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 3200 670 0 0 {name=l44 sig_type=std_logic lab=ngo}
C {lab_wire.sym} 3260 625 0 0 {name=l45 sig_type=std_logic lab=yo1}
C {sky130_fd_pr/nfet_01v8.sym} 3520 540 0 0 {name=mno2c nf=1 mult=1 W=2 L=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 3520 670 0 0 {name=mno2 nf=1 mult=1 W=2 L=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 3480 540 0 0 {name=l46 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 3480 670 0 0 {name=l47 sig_type=std_logic lab=ngo}
C {lab_wire.sym} 3540 625 0 0 {name=l48 sig_type=std_logic lab=yo2}
C {sky130_fd_pr/nfet_01v8.sym} 3800 540 0 0 {name=mno3c nf=1 mult=1 W=2 L=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 3800 670 0 0 {name=mno3 nf=1 mult=1 W=2 L=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 3760 540 0 0 {name=l49 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 3760 670 0 0 {name=l50 sig_type=std_logic lab=ngo}
C {lab_wire.sym} 3820 625 0 0 {name=l51 sig_type=std_logic lab=yo3}
