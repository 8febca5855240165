* a small extracted-like netlist with known couplings for benches/coupling.py
.subckt other vinp vinn voutp voutn
C0 vinn voutp 9f
.ends
.subckt ota_core vinp vinn voutp voutn cmc vdd vss
X0 voutp vinp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5
Cw0 vinn voutp 1e-16
Cw1 voutp vinn 0.15f
Cw2 vinp
+ voutn 2.0e-16
Cw3 vinp voutp 5e-17
Cw4 vinn vss 7e-15
.ends
