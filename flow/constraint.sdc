current_design ossiq_ctrl

# tester clock, 50 MHz
set sclk_period 20.0
create_clock -name sclk -period $sclk_period [get_ports sclk]

# sload opens the load latch. The tester raises it only while sclk is low, at least 2 ns after the
# falling edge, and drops it at least 2 ns before the next rising edge, so it is timed as a clock of
# the sclk period whose high phase lies inside the sclk low phase.
create_clock -name sload -period $sclk_period -waveform {12.0 18.0} [get_ports sload]

# the radio's crystal clock, 16 MHz
create_clock -name refclk -period 62.5 [get_ports refclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# refclk has no phase relation to the tester's clocks, so the two groups are not timed against each
# other. Every crossing is safe without it: the load toggles, the background bit and rst_n enter the
# refclk side through two-flop synchronisers, and the status that sclk copies into the shift
# register is written only in the first 250 ns after sload rises, while the read sequence holds sclk
# low for 500 ns.
set_clock_groups -asynchronous -group {sclk sload} -group {refclk}

# sdi and rst_n change 2 to 4 ns after a falling sclk edge
set_input_delay -clock sclk -clock_fall -max 4.0 [get_ports {sdi rst_n}]
set_input_delay -clock sclk -clock_fall -min 2.0 [get_ports {sdi rst_n}]

# rst_n may rise just as sload does, and the two load toggles then keep their state whatever
# they sample, because their D equals Q until sclk has shifted a bit after reset. Their recovery
# and removal against sload are not timed.
set_false_path -from [get_ports rst_n] -to [get_pins {load_toggle*/RESET_B request_toggle*/RESET_B}]

# pd and rclk have no relation to refclk and reach registers only through synchronisers. The
# input delay gives their paths a start, and the false path removes the register checks, which
# leaves pd to ren under the bound on the static outputs below.
set_input_delay -clock refclk 0.0 [get_ports {pd rclk}]
set_false_path -from [get_ports {pd rclk}] -to [all_registers -data_pins]

# the tester samples sdo on the falling sclk edge and needs 4 ns of setup
set_output_delay -clock sclk -clock_fall -max 4.0 [get_ports sdo]
set_output_delay -clock sclk -clock_fall -min 0.0 [get_ports sdo]

# code, code_n, short and sel are static levels to the analog core, which is read long after a load,
# and ren, trial and trial_n are static levels to the replica. Each is bound to settle within 10 ns
# of the clock that moves it, the latch opening or a refclk edge, and gets no hold check.
set static_outputs [get_ports {code[*] code_n[*] short sel[*] ren trial[*] trial_n[*]}]
set_output_delay -clock sload 0.0 $static_outputs
set_output_delay -clock refclk 0.0 -add_delay $static_outputs
set_max_delay 10.0 -to $static_outputs
set_false_path -hold -to $static_outputs

# drive and loads; the code lines reach the switch gates of every bank, pfets on code_n, and the
# trial lines one bank of the replica's own
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 3.0 [get_ports {code_n[*]}]
set_load 0.6 [get_ports {code[*]}]
set_load 0.3 [get_ports {trial_n[*]}]
set_load 0.1 [get_ports {trial[*]}]
set_load 0.05 [get_ports {short sel[*] sdo ren}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
