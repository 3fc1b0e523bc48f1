yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set excluded {-dont_use *lpflow* -dont_use *probe*}

# read_slang turns the latch reset into a plain latch behind a mux, read_verilog keeps it asynchronous
read_liberty -lib $liberty
read_verilog -sv rtl/ossiq_ctrl.sv
synth -top ossiq_ctrl -flatten

# sequential cells then logic
dfflibmap -liberty $liberty {*}$excluded
abc -liberty $liberty {*}$excluded
opt_clean

# constants and cleanup
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $liberty

file mkdir build
write_verilog -noattr -noexpr build/ossiq_ctrl.v
write_json build/ossiq_ctrl.json
