# Shared tail of rtl_aig.tcl and netlist_aig.tcl: plain AIG with zero-initialised flip-flops,
# then AIGER plus its port map (synthcheck.py iomap compares the two sides' port orders).
proc write_aig { name } {
  async2sync
  dffunmap
  techmap
  aigmap
  delete t:\$scopeinfo
  setundef -zero
  setundef -init -zero
  opt_clean
  # AIGER holds AND, NOT and latches on one implicit clock: write_aiger would not see a cell of
  # another kind, nor a flip-flop on the wrong edge or clock net, so these are refused here.
  set other [tee -q -s result.string select -list t:* t:\$_AND_ t:\$_NOT_ t:\$_DFF_P_ %u %u %d]
  if { [string trim $other] ne "" } {
    error "cells AIGER cannot hold (only AND/NOT gates and rising-edge flip-flops): [join $other]"
  }
  set clk $::env(CLOCK)
  set stray [tee -q -s result.string select -list t:\$_DFF_P_ w:$clk %co1:+\[C\] %d]
  if { [string trim $stray] ne "" } {
    error "flip-flops not clocked by the rising edge of port $clk: [join $stray]"
  }
  write_aiger -map $name.map $name.aig
}
