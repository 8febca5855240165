current_design gain_ctrl

# clocks
# phi2 clocks only swap and sign, and the paths into them from the phi1 registers are timed
create_clock -name phi1 -period 500 -waveform {10 240} [get_ports phi1]
create_clock -name phi2 -period 500 -waveform {250 490} [get_ports phi2]
set_clock_uncertainty -setup 0.2 [get_clocks {phi1 phi2}]
set_clock_uncertainty -hold 0.05 [get_clocks {phi1 phi2}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# asynchronous inputs
set_input_delay 0 -clock phi1 [get_ports {gain chop rst_n}]

# gain and chop are asynchronous to phi1 and each enters a two-stage synchroniser
set_false_path -from [get_ports gain] -to [get_pins {gain_sync[0]*/D}]
set_false_path -from [get_ports chop] -to [get_pins {chop_sync[0]*/D}]

# rst_n is released asynchronously, and every register it clears either loads a 0 on release
# or is the first stage of a synchroniser, so recovery and removal are not timed
set_false_path -from [get_ports rst_n]

# outputs
# x8 and preset gate clkgen's phases while phi1 is high and must settle within 100 ns of its
# rising edge, which leaves 130 ns before phi1 falls for clkgen's gates and for group B to
# track the tap, and ready gets the same budget into the SAR's logic
set_output_delay -max 400 -clock phi1 [get_ports {x8 preset ready}]
set_output_delay -min 0 -clock phi1 [get_ports {x8 preset ready}]

# swap and sign get the same 100 ns from phi2's rising edge, which leaves swap 160 ns before
# phi1 rises for clkgen's break-before-make decode and sign 140 ns before the SAR samples it at
# the end of phase 2
set_output_delay -max 400 -clock phi2 [get_ports {swap sign}]
set_output_delay -min 0 -clock phi2 [get_ports {swap sign}]

# loads
# clkgen's x8 input drives eight gates of 15.96 um total width at L = 0.15 um (2.39 um2, about
# 19.9 fF at 8.3 fF/um2) and the SAR's range input about 5 fF more, preset drives four gates
# of 6.72 um (1.01 um2, about 8.4 fF), ready and sign each drive about 5 fF of the SAR's logic,
# swap drives the minimum inverters at the head of clkgen's decode (under 3 fF of gate), and
# each port gets 10 fF for the wire outside the block
set_load 0.035 [get_ports x8]
set_load 0.019 [get_ports preset]
set_load 0.015 [get_ports {ready sign}]
set_load 0.013 [get_ports swap]
