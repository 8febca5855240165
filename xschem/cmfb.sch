v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p side} -1000 -90 0 0 0.3 0.3 {}
T {n side} 900 -90 0 0 0.3 0.3 {}
T {wider, pulls an output against the ota} -1810 112 0 0 0.2 0.2 {}
T {wider, pulls an output against the ota} 1810 112 0 1 0.2 0.2 {}
T {200 fF, against about 0.3 pF of sink gates on cmc} -125 640 0 0 0.2 0.2 {}
T {as the sense cap} -905 488 0 0 0.2 0.2 {}
T {as the sense cap} 905 488 0 1 0.2 0.2 {}
N -2200 60 200 60 {lab=voutn}
N 200 60 200 290 {lab=voutn}
N 200 290 200 515 {lab=voutn}
N 200 290 570 290 {lab=voutn}
N 570 290 1830 290 {lab=voutn}
N -2200 100 -1830 100 {lab=vcm}
N -1830 100 -1270 100 {lab=vcm}
N -1270 100 1270 100 {lab=vcm}
N 1270 100 1830 100 {lab=vcm}
N -2200 290 -1830 290 {lab=voutp}
N -1830 290 -570 290 {lab=voutp}
N -570 290 -200 290 {lab=voutp}
N -200 290 -200 515 {lab=voutp}
N -570 800 -200 800 {lab=cmc}
N -200 800 0 800 {lab=cmc}
N 0 800 200 800 {lab=cmc}
N 200 800 570 800 {lab=cmc}
N 570 800 1830 800 {lab=cmc}
N 1830 800 2200 800 {lab=cmc}
N -200 575 -200 800 {lab=cmc}
N 200 575 200 800 {lab=cmc}
N -2200 990 -1270 990 {lab=vcmref}
N -1270 990 1270 990 {lab=vcmref}
N 1270 990 1830 990 {lab=vcmref}
N -1950 170 -1950 150 {lab=vcm}
N -1950 150 -1830 150 {lab=vcm}
N -1830 150 -1710 150 {lab=vcm}
N -1710 150 -1710 170 {lab=vcm}
N -1950 230 -1950 250 {lab=voutp}
N -1950 250 -1830 250 {lab=voutp}
N -1830 250 -1710 250 {lab=voutp}
N -1710 250 -1710 230 {lab=voutp}
N -1830 150 -1830 100 {lab=vcm}
N -1830 250 -1830 290 {lab=voutp}
N -1910 200 -1890 200 {lab=pre}
N -1750 200 -1770 200 {lab=pre_b}
N -1950 200 -2060 200 {lab=vss}
N -1710 200 -1600 200 {lab=vdd}
N -1390 370 -1390 350 {lab=vcm}
N -1390 350 -1270 350 {lab=vcm}
N -1270 350 -1150 350 {lab=vcm}
N -1150 350 -1150 370 {lab=vcm}
N -1390 430 -1390 450 {lab=rtop_p}
N -1390 450 -1270 450 {lab=rtop_p}
N -1270 450 -1150 450 {lab=rtop_p}
N -1150 450 -1150 430 {lab=rtop_p}
N -1270 350 -1270 100 {lab=vcm}
N -1270 450 -1270 480 {lab=rtop_p}
N -1350 400 -1330 400 {lab=p1}
N -1190 400 -1210 400 {lab=p1_b}
N -1390 400 -1500 400 {lab=vss}
N -1150 400 -1040 400 {lab=vdd}
N -690 370 -690 350 {lab=voutp}
N -690 350 -570 350 {lab=voutp}
N -570 350 -450 350 {lab=voutp}
N -450 350 -450 370 {lab=voutp}
N -690 430 -690 450 {lab=rtop_p}
N -690 450 -570 450 {lab=rtop_p}
N -570 450 -450 450 {lab=rtop_p}
N -450 450 -450 430 {lab=rtop_p}
N -570 350 -570 290 {lab=voutp}
N -570 450 -570 480 {lab=rtop_p}
N -650 400 -630 400 {lab=p2}
N -490 400 -510 400 {lab=p2_b}
N -690 400 -800 400 {lab=vss}
N -450 400 -340 400 {lab=vdd}
N -1270 480 -1100 480 {lab=rtop_p}
N -1100 480 -920 480 {lab=rtop_p}
N -920 480 -570 480 {lab=rtop_p}
N -920 480 -920 510 {lab=rtop_p}
N -920 570 -920 600 {lab=rbottom_p}
N -1270 600 -1100 600 {lab=rbottom_p}
N -1100 600 -920 600 {lab=rbottom_p}
N -920 600 -570 600 {lab=rbottom_p}
N -1390 670 -1390 650 {lab=rbottom_p}
N -1390 650 -1270 650 {lab=rbottom_p}
N -1270 650 -1150 650 {lab=rbottom_p}
N -1150 650 -1150 670 {lab=rbottom_p}
N -1390 730 -1390 750 {lab=vcmref}
N -1390 750 -1270 750 {lab=vcmref}
N -1270 750 -1150 750 {lab=vcmref}
N -1150 750 -1150 730 {lab=vcmref}
N -1270 650 -1270 600 {lab=rbottom_p}
N -1270 750 -1270 990 {lab=vcmref}
N -1350 700 -1330 700 {lab=p1}
N -1190 700 -1210 700 {lab=p1_b}
N -1390 700 -1500 700 {lab=vss}
N -1150 700 -1040 700 {lab=vdd}
N -690 670 -690 650 {lab=rbottom_p}
N -690 650 -570 650 {lab=rbottom_p}
N -570 650 -450 650 {lab=rbottom_p}
N -450 650 -450 670 {lab=rbottom_p}
N -690 730 -690 750 {lab=cmc}
N -690 750 -570 750 {lab=cmc}
N -570 750 -450 750 {lab=cmc}
N -450 750 -450 730 {lab=cmc}
N -570 650 -570 600 {lab=rbottom_p}
N -570 750 -570 800 {lab=cmc}
N -650 700 -630 700 {lab=p2}
N -490 700 -510 700 {lab=p2_b}
N -690 700 -800 700 {lab=vss}
N -450 700 -340 700 {lab=vdd}
N 450 370 450 350 {lab=voutn}
N 450 350 570 350 {lab=voutn}
N 570 350 690 350 {lab=voutn}
N 690 350 690 370 {lab=voutn}
N 450 430 450 450 {lab=rtop_n}
N 450 450 570 450 {lab=rtop_n}
N 570 450 690 450 {lab=rtop_n}
N 690 450 690 430 {lab=rtop_n}
N 570 350 570 290 {lab=voutn}
N 570 450 570 480 {lab=rtop_n}
N 490 400 510 400 {lab=p2_b}
N 650 400 630 400 {lab=p2}
N 450 400 340 400 {lab=vdd}
N 690 400 800 400 {lab=vss}
N 1150 370 1150 350 {lab=vcm}
N 1150 350 1270 350 {lab=vcm}
N 1270 350 1390 350 {lab=vcm}
N 1390 350 1390 370 {lab=vcm}
N 1150 430 1150 450 {lab=rtop_n}
N 1150 450 1270 450 {lab=rtop_n}
N 1270 450 1390 450 {lab=rtop_n}
N 1390 450 1390 430 {lab=rtop_n}
N 1270 350 1270 100 {lab=vcm}
N 1270 450 1270 480 {lab=rtop_n}
N 1190 400 1210 400 {lab=p1_b}
N 1350 400 1330 400 {lab=p1}
N 1150 400 1040 400 {lab=vdd}
N 1390 400 1500 400 {lab=vss}
N 570 480 920 480 {lab=rtop_n}
N 920 480 1100 480 {lab=rtop_n}
N 1100 480 1270 480 {lab=rtop_n}
N 920 480 920 510 {lab=rtop_n}
N 920 570 920 600 {lab=rbottom_n}
N 570 600 920 600 {lab=rbottom_n}
N 920 600 1100 600 {lab=rbottom_n}
N 1100 600 1270 600 {lab=rbottom_n}
N 450 670 450 650 {lab=rbottom_n}
N 450 650 570 650 {lab=rbottom_n}
N 570 650 690 650 {lab=rbottom_n}
N 690 650 690 670 {lab=rbottom_n}
N 450 730 450 750 {lab=cmc}
N 450 750 570 750 {lab=cmc}
N 570 750 690 750 {lab=cmc}
N 690 750 690 730 {lab=cmc}
N 570 650 570 600 {lab=rbottom_n}
N 570 750 570 800 {lab=cmc}
N 490 700 510 700 {lab=p2_b}
N 650 700 630 700 {lab=p2}
N 450 700 340 700 {lab=vdd}
N 690 700 800 700 {lab=vss}
N 1150 670 1150 650 {lab=rbottom_n}
N 1150 650 1270 650 {lab=rbottom_n}
N 1270 650 1390 650 {lab=rbottom_n}
N 1390 650 1390 670 {lab=rbottom_n}
N 1150 730 1150 750 {lab=vcmref}
N 1150 750 1270 750 {lab=vcmref}
N 1270 750 1390 750 {lab=vcmref}
N 1390 750 1390 730 {lab=vcmref}
N 1270 650 1270 600 {lab=rbottom_n}
N 1270 750 1270 990 {lab=vcmref}
N 1190 700 1210 700 {lab=p1_b}
N 1350 700 1330 700 {lab=p1}
N 1150 700 1040 700 {lab=vdd}
N 1390 700 1500 700 {lab=vss}
N 1710 170 1710 150 {lab=vcm}
N 1710 150 1830 150 {lab=vcm}
N 1830 150 1950 150 {lab=vcm}
N 1950 150 1950 170 {lab=vcm}
N 1710 230 1710 250 {lab=voutn}
N 1710 250 1830 250 {lab=voutn}
N 1830 250 1950 250 {lab=voutn}
N 1950 250 1950 230 {lab=voutn}
N 1830 150 1830 100 {lab=vcm}
N 1830 250 1830 290 {lab=voutn}
N 1750 200 1770 200 {lab=pre_b}
N 1910 200 1890 200 {lab=pre}
N 1710 200 1600 200 {lab=vdd}
N 1950 200 2060 200 {lab=vss}
N 1710 865 1710 845 {lab=cmc}
N 1710 845 1830 845 {lab=cmc}
N 1830 845 1950 845 {lab=cmc}
N 1950 845 1950 865 {lab=cmc}
N 1710 925 1710 945 {lab=vcmref}
N 1710 945 1830 945 {lab=vcmref}
N 1830 945 1950 945 {lab=vcmref}
N 1950 945 1950 925 {lab=vcmref}
N 1830 845 1830 800 {lab=cmc}
N 1830 945 1830 990 {lab=vcmref}
N 1750 895 1770 895 {lab=pre}
N 1910 895 1890 895 {lab=pre_b}
N 1710 895 1600 895 {lab=vss}
N 1950 895 2060 895 {lab=vdd}
C {ipin.sym} -2200 290 0 0 {name=p1 lab=voutp}
C {ipin.sym} -2200 60 0 0 {name=p2 lab=voutn}
C {opin.sym} 2200 800 0 0 {name=p3 lab=cmc}
C {ipin.sym} -2200 100 0 0 {name=p4 lab=vcm}
C {ipin.sym} -2200 990 0 0 {name=p5 lab=vcmref}
C {ipin.sym} -2200 420 0 0 {name=p6 lab=p1}
C {ipin.sym} -2200 460 0 0 {name=p7 lab=p1_b}
C {ipin.sym} -2200 500 0 0 {name=p8 lab=p2}
C {ipin.sym} -2200 540 0 0 {name=p9 lab=p2_b}
C {ipin.sym} -2200 580 0 0 {name=p10 lab=pre}
C {ipin.sym} -2200 620 0 0 {name=p11 lab=pre_b}
C {iopin.sym} -2200 -40 0 1 {name=p12 lab=vdd}
C {iopin.sym} -2200 1060 0 1 {name=p13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 545 2 0 {name=csense_p W=10 L=10 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 545 2 1 {name=csense_n W=10 L=10 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -920 540 2 0 {name=crefresh_p W=10 L=10 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 540 2 1 {name=crefresh_n W=10 L=10 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1930 200 2 0 {name=mpre_outp_n nf=1 mult=1 W=0.84 L=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1730 200 0 0 {name=mpre_outp_p nf=1 mult=1 W=1.68 L=0.35 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} -1890 200 0 1 {name=l1 sig_type=std_logic lab=pre}
C {lab_pin.sym} -1770 200 0 0 {name=l2 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} -2060 200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1600 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1370 400 2 0 {name=mr1n_p nf=1 mult=1 W=0.42 L=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1170 400 0 0 {name=mr1p_p nf=1 mult=1 W=0.84 L=0.35 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} -1330 400 0 1 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} -1210 400 0 0 {name=l6 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} -1500 400 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1040 400 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -670 400 2 0 {name=ms1n_p nf=1 mult=1 W=0.42 L=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -470 400 0 0 {name=ms1p_p nf=1 mult=1 W=0.84 L=0.35 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} -630 400 0 1 {name=l9 sig_type=std_logic lab=p2}
C {lab_pin.sym} -510 400 0 0 {name=l10 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} -800 400 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -750 480 0 0 {name=l13 sig_type=std_logic lab=rtop_p}
C {lab_wire.sym} -750 600 0 0 {name=l14 sig_type=std_logic lab=rbottom_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1370 700 0 1 {name=mr2n_p nf=1 mult=1 W=0.42 L=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1170 700 2 1 {name=mr2p_p nf=1 mult=1 W=0.84 L=0.35 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} -1330 700 0 1 {name=l15 sig_type=std_logic lab=p1}
C {lab_pin.sym} -1210 700 0 0 {name=l16 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} -1500 700 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1040 700 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -670 700 0 1 {name=ms2n_p nf=1 mult=1 W=0.42 L=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -470 700 2 1 {name=ms2p_p nf=1 mult=1 W=0.84 L=0.35 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} -630 700 0 1 {name=l19 sig_type=std_logic lab=p2}
C {lab_pin.sym} -510 700 0 0 {name=l20 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} -800 700 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 700 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 470 400 0 1 {name=ms1p_n nf=1 mult=1 W=0.84 L=0.35 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 670 400 2 1 {name=ms1n_n nf=1 mult=1 W=0.42 L=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 510 400 0 1 {name=l23 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 630 400 0 0 {name=l24 sig_type=std_logic lab=p2}
C {lab_pin.sym} 340 400 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1170 400 0 1 {name=mr1p_n nf=1 mult=1 W=0.84 L=0.35 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1370 400 2 1 {name=mr1n_n nf=1 mult=1 W=0.42 L=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 1210 400 0 1 {name=l27 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 1330 400 0 0 {name=l28 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1040 400 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 400 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} 750 480 0 1 {name=l31 sig_type=std_logic lab=rtop_n}
C {lab_wire.sym} 750 600 0 1 {name=l32 sig_type=std_logic lab=rbottom_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 470 700 2 0 {name=ms2p_n nf=1 mult=1 W=0.84 L=0.35 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 670 700 0 0 {name=ms2n_n nf=1 mult=1 W=0.42 L=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 510 700 0 1 {name=l33 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 630 700 0 0 {name=l34 sig_type=std_logic lab=p2}
C {lab_pin.sym} 340 700 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 700 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1170 700 2 0 {name=mr2p_n nf=1 mult=1 W=0.84 L=0.35 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1370 700 0 0 {name=mr2n_n nf=1 mult=1 W=0.42 L=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 1210 700 0 1 {name=l37 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 1330 700 0 0 {name=l38 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1040 700 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 700 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1730 200 0 1 {name=mpre_outn_p nf=1 mult=1 W=1.68 L=0.35 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1930 200 2 1 {name=mpre_outn_n nf=1 mult=1 W=0.84 L=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 1770 200 0 1 {name=l41 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1890 200 0 0 {name=l42 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1600 200 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1730 895 0 1 {name=mpre_cmc_n nf=1 mult=1 W=0.42 L=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1930 895 2 1 {name=mpre_cmc_p nf=1 mult=1 W=0.84 L=0.35 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 1770 895 0 1 {name=l45 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1890 895 0 0 {name=l46 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1600 895 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 895 0 1 {name=l48 sig_type=std_logic lab=vdd}
