yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer

# SYNTHESIS
read_slang rtl/sequencer.sv
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# NETLIST
tee -o $out/synth.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/sequencer.v
