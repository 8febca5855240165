# the stock global route step redefines the clock from its period alone after timing
# repair (write_ref_sdc.tcl), which drops phi1's waveform, so the constraints are read again
read_sdc $::env(GAIN_CTRL_SDC)
set_propagated_clock [all_clocks]
