* extracted-like netlist with known fingers for scripts/merge_fingers.py
.subckt pair a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=2 l=0.5
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X3 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=1
X4 a a a vdd sky130_fd_pr__pfet_01v8_lvt ad=5 pd=10 as=1 ps=2 w=1 l=0.5
X5 a b vss sky130_fd_pr__res_high_po_0p35 l=8.8
C0 a b 1.5e-16
.ends
