# The mapped side of the proof: a synthesised netlist with the cells' own functional models,
# flattened, written as AIGER. Environment:
#   NETLIST TOP CLOCK   the netlist (synth.tcl's netlist.v, or an altered copy)
#   LIB           the Liberty it was mapped onto
#   MODELS        Verilog models of the combinational and tie cells (empty: every cell from LIB)
#   SEQ_CELLS     the Liberty's ff/latch cells (synthcheck.py seqcells)
# With MODELS (our library): the combinational and tie cells are the Verilog models of
# verilog/ARLEQ_RH_SKY130A.v, the view that sim/ checks against the extracted cells, so the proof
# does not take the Liberty `function` on trust (ABC mapped from it). The sequential cells' Verilog
# models are simulation models (X handling, timing-check notifier) that Yosys cannot turn into a
# plain flip-flop, so those come from the Liberty's ff groups (read_liberty: clocked_on,
# next_state, clear). synthcheck.py cells has already failed any combinational cell without a model.
# Without MODELS (sky130hs, whose Verilog models are UDP-based): every cell from its Liberty.
yosys -import
if { [string trim $::env(MODELS)] ne "" } {
  foreach f $::env(MODELS) { read_verilog $f }
  foreach c $::env(SEQ_CELLS) {
    if { [llength [tee -q -s result.string select -list-mod =$c]] } { delete =$c }
  }
  read_liberty -nooverwrite -ignore_miss_func $::env(LIB)
} else {
  read_liberty -ignore_miss_func -ignore_miss_data_latch -ignore_buses $::env(LIB)
}
read_verilog $::env(NETLIST)
hierarchy -check -top $::env(TOP)
yosys proc
flatten
check -assert
source [file dirname [info script]]/aig_out.tcl
write_aig netlist
