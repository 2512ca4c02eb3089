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
