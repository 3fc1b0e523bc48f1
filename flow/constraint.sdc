current_design ossiq_ctrl

# tester clock, 50 MHz
set sclk_period 20.0
create_clock -name sclk -period $sclk_period [get_ports sclk]

# sload opens the load latch. The tester raises it only while sclk is low, at least 2 ns after the
# falling edge, and drops it at least 2 ns before the next rising edge, so it is timed as a clock of
# the sclk period whose high phase lies inside the sclk low phase.
create_clock -name sload -period $sclk_period -waveform {12.0 18.0} [get_ports sload]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# sdi and rst_n change 2 to 4 ns after a falling sclk edge
set_input_delay -clock sclk -clock_fall -max 4.0 [get_ports {sdi rst_n}]
set_input_delay -clock sclk -clock_fall -min 2.0 [get_ports {sdi rst_n}]

# the tester samples sdo on the falling sclk edge and needs 4 ns of setup
set_output_delay -clock sclk -clock_fall -max 4.0 [get_ports sdo]
set_output_delay -clock sclk -clock_fall -min 0.0 [get_ports sdo]

# code, code_n, short and sel are static levels to the analog core, which is read long after a load.
# They are bound to settle within half an sclk period of the latch opening, in place of the sload
# relationship, and get no hold check.
set static_outputs [get_ports {code[*] code_n[*] short sel[*]}]
set_output_delay -clock sload 0.0 $static_outputs
set_max_delay 10.0 -to $static_outputs
set_false_path -hold -to $static_outputs

# drive and loads; the code lines reach the switch gates of every bank, pfets on code_n
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 3.0 [get_ports {code_n[*]}]
set_load 0.6 [get_ports {code[*]}]
set_load 0.05 [get_ports {short sel[*] sdo}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
