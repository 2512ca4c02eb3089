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
- Revision 1 of hardened_netlists.md (TG write into X1/X3 only) was not overwritten in the stand-in
  runs; the team lead replaced it by revision 2 (nfet access devices W 0.52 on all four nodes, DN into
  X1/X3, DB = buffered D into X2/X4; 20/22/40/54 devices). The schematics are drawn to revision 2.
- Stand-in results, revision 2 (xschem netlists, no parasitics, 50 ps slew, 5 fF; every functional
  vector and every 1..1000 ps delay window passes, no sizing change needed), ps, tt_025C_1v80 / ss_100C_1v60:

  | cell | arc | tt | ss |
  |---|---|---|---|
  | RH_DICE_DLATCH_P_X1 | D->Q rise / fall | 172.3 / 222.3 | 266.9 / 348.4 |
  | | GATE->Q rise / fall | 154.9 / 162.6 | 235.1 / 258.6 |
  | RH_DICE_DLATCH_N_X1 | D->Q rise / fall | 172.1 / 221.9 | 265.9 / 348.4 |
  | | GATE_N->Q rise / fall | 217.6 / 224.4 | 322.1 / 346.0 |
  | RH_DICE_DFF_X1 | CLK->Q rise / fall | 250.7 / 257.7 | 382.0 / 406.0 |
  | RH_DICE_DFFR_X1 | CLK->Q rise / fall | 254.5 / 263.5 | 388.9 / 416.5 |
  | | RESET_B->Q fall | 173.9 | 264.9 |

  Output tr / tf (20-80 %): 70-71 / 44-45 ps tt, 100-101 / 68-69 ps ss. tran.yaml typ stays empty until
  the first run on the extracted layouts.
