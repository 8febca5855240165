yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic

file mkdir $out

read_liberty -lib $liberty
read_slang rtl/gain_ctrl.sv --top gain_ctrl
hierarchy -check -top gain_ctrl
synth -top gain_ctrl -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants go through a tie cell because the SPICE writer refuses constant pins
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
tee -o $out/gain_ctrl.stat stat -liberty $liberty
write_verilog -noattr $out/gain_ctrl.v
write_json $out/gain_ctrl.json
