# sim/ — characterisation of ARLEQ_RH_SKY130A from extracted netlists

```
make -C work -j2 lpe          # build/pex/<CELL>.spice (Magic, ext2spice cthresh 0)
make -C sim -j2 all           # 13 cells x {tt_025C_1v80, ss_100C_1v60}: one ngspice session each, then the checks
make -C sim report            # reports/row_cells.md + Measured section of design/ARLEQ_RH_SKY130A/<CELL>.md
```

- `cells.yaml`: cells, kind, pins, input vectors, nearest sky130_fd_sc_hs cell, corners, conditions
  (50 ps 20-80 % input slew, 5 fF load).
- `<CELL>/tran.spi`, `tran.meas`: bench and measures, written by `tools/mkbench.py` (`make -C sim benches`;
  `make all` checks they are current). `tran.spi` includes `corner.spi`, which `tools/run.py` writes into the
  run folder (`.lib combined/sky130.lib.spice tt|ss`, `.temp`, `.param vdd`, `.include build/pex/<CELL>.spice`).
  The combined models set `.option scale=1.0u` themselves, so the extracted w/l in um simulate as they are.
- `<CELL>/tran.yaml`: spec in the cicsim format (src, typ, min, max absolute or % of typ, scale, digits, unit,
  name) plus one extension, `corner: tt|ss`, for entries that hold at one corner only. Typ values are the first
  measurement, limits +-20 %; do not widen a limit to make a failing run pass.
- Functional gate: `tools/expect.py` runs Icarus on verilog/ARLEQ_RH_SKY130A.v with the same vectors;
  `tools/run.py` thresholds ngspice's sampled outputs at VDD/2 and compares.
- Output: `build/sim/<CELL>/<corner>/{tran.cir,ngspice.log,results.yaml}`; `tools/check.py` sets the exit status.

## Sequential cells (kind `seq`: RH_DICE_DLATCH_P/N_X1, RH_DICE_DFF_X1, RH_DICE_DFFR_X1)

- `cells.yaml` gives `clock` and `clock_init`: in vector k the other inputs change at k*period, the
  clock at k*period + period/2; outputs are sampled 0.1 ns before the vector ends. `expect.py` drives
  Icarus with the same order (fails on an X/Z from the model, so the vectors must define every state).
  `arcs: [name, input, vector, out sense]` name the timed edges (tpd_d_*, tpd_gate[_n]_*, tpd_clk_*,
  tpd_reset_b_fall); the first arc of each output sense also gives tr_out / tf_out.
- They join `make -C sim all` when their `.mag` exists. Before that, `make -C sim standin-all` runs them
  on the xschem netlists (build/standin/pex/, no parasitics; results in build/sim-standin/);
  `ARLEQ_PEX_DIR` tells mkbench.py/run.py which netlist folder to read.
- Finding (2026-12, stand-in, tt and ss): with the hardened_netlists.md topology and widths the DICE
  core is not overwritten: the write path (inv-in driver + one 0.42/0.42 TG per node, into X1 and X3
  only) loses against the 0.42 core devices that hold X1/X3 (latch: DN reaches 0.21 V instead of VDD
  when writing 1; DFFR: DN 0.57 V writing 0 through the NAND2). Widening driver and TGs 4x does not
  help. A scratch variant that also writes X2/X4 (D buffered by two inv-in inverters, TGs into X2, X4)
  passes all 13 latch vectors at tt and ss. The tran.yaml delay entries therefore hold no typ yet
  (1..1000 ps placeholders) and the benches fail on the functional check, as they should.
