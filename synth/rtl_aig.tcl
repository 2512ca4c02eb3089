# The reference side of the proof: the RTL read as synth.tcl reads it, synthesised to Yosys's own
# gates (no ABC, no Liberty, no techmap to any library's cells), written as AIGER.
# Environment: DESIGN_V TOP CLOCK. Writes rtl.aig and rtl.map (port order) into the current folder.
yosys -import
read_verilog -defer -sv $::env(DESIGN_V)
hierarchy -check -top $::env(TOP)
synth -flatten -top $::env(TOP) -noabc
check -assert
source [file dirname [info script]]/aig_out.tcl
write_aig rtl
