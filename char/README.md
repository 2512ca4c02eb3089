# char/ — ARLEQ thin characteriser (ngspice -> Liberty)

```
make -C char -j2 all        # 8 cells x 3 corners, one ngspice session each -> lib/ARLEQ_RH_SKY130A__<corner>.lib
make -C char -j2 check      # regenerate into build/char/lib and compare byte-for-byte with lib/ (CI)
make -C char -j2 accuracy   # independent single-DUT re-simulation, one arc per cell, tt+ss, within 10 %
make -C char tools          # OpenSTA (no warnings, times checks/chain.v) and Yosys read every lib
make -C char verilog        # specify delays in verilog/ match lib/ (tt); Icarus -gspecify test; Yosys parse
make -C char unit           # python3 -m unittest (Liberty writer/reader, logic, LEF, deck/log parser)
make -C char report         # reports/liberty.md (ours vs sky130_fd_sc_hs/hd at 50 ps, 5 fF)
make -C char -j2 test       # unit check accuracy tools verilog
```
Needs: python3 + PyYAML, ngspice, the PDK (`$PDK_ROOT`), build/pex/<CELL>.spice from `make -C work lpe`
(the `lpe` prerequisite calls it), OpenSTA `sta`, yosys, iverilog; `report` also needs `$FLOW_HOME` (hs lib).

## How it works
- `cells.yaml`: index values (stated there and in each lib header), corners, per cell its kind and
  output functions (Liberty syntax). Arcs, unateness and sensitising states (`when` when there is more
  than one) are derived from the function (`arleqchar/logic.py`).
- `arleqchar/run.py CELLS_YAML CELL CORNER NETLIST OUT.json`: writes one deck (`arleqchar/spice.py`) and
  runs **one** `ngspice -b` session per cell and corner, so the models load once (~4 s):
  - one DUT copy per (arc, state, load) — all 7 loads in the same netlist — each with its own supply
    source (energy) and a 0 V ammeter on its input (pin capacitance); a common input ramp;
  - per slew: `alter` the ramp, one `tran` with both edges (input rise, then fall), `meas` of raw
    crossing times and integrals, `echo RES ...`, `destroy all` (7 transients per cell);
  - leakage: extra DC copies, one per input state, `op` at gmin 1e-15;
  - Python turns the measures into tables: 50 % delays, 20-80 % transitions, internal power
    = edge supply energy - C·VDD²/2 (kit convention, pJ), pin cap = input charge / VDD at 50 ps and
    the smallest load; it fails when a measure is missing or an output did not settle to its rail.
  - Time step: max step = ramp/100 clamped to [1 ps, 20 ps] (within 1 % of a 0.1 ps reference over
    the whole RH_INV_X4 table; ramp/25 was off by up to 9 %).
- `arleqchar/writelib.py`: assembles the corner's Liberty from the JSON files with fixed decimal
  formatting (6 decimals; leakage 9) — same inputs give the same bytes. The header records the model
  file and section, thresholds, index values and a hash of each netlist.
- Tap and fill cells are left out of the Liberty, like the kit's; decap and tie cells carry leakage only.

## Measured run time
`rm -rf build/char && make -C char -j2 check` (24 sessions) on the shared 8-core box at load 2.5-4:
**120 s wall, 223 s CPU** (130 s at load 4-7). Accuracy 13 s, tools < 1 s, unit < 1 s.
The whole `rm -rf build/char && make -C char -j2 test` (load 1-2): **120 s wall, 239 s CPU**.

## Sequential cells (issue 6) — designed for, not implemented
Not done yet: `ff`/`latch` groups, CLK->Q / GATE->Q / D->Q (transparent) arcs, RESET_B->Q clear,
setup/hold, recovery/removal, min_pulse_width, clock-pin (hidden) power, `$setuphold`/`$recrem`/
`$width` + notifier in the Verilog. Where they go:
- `cells.yaml`: kinds `ff` / `latch` with `clock`, `next_state`, `clear`, outputs.
- `spice.py`: the same one-session pattern. CLK->Q 7x7 is a copy-per-load deck with a clock ramp
  (D set up early); constraints are in-deck bisections (`.control` `while` loops with shell
  variables, since `destroy all` drops vectors), with one copy per data offset so one transient
  tests several offsets; criterion: CLK->Q push-out 10 %; an aborted transient counts as a fail.
- `writelib.py`: the `Group` tree writes any group; add the `ff`/`latch` group, a 3x3
  `constraint` template and timing groups with `timing_type` rising_edge / setup_rising /
  hold_rising / recovery_rising / removal_rising / clear / min_pulse_width.
