# char/ — ARLEQ thin characteriser (ngspice -> Liberty)

```
make -C char -j2 all        # every cell x 3 corners, one ngspice session each -> lib/ARLEQ_RH_SKY130A__<corner>.lib
make -C char -j2 check      # regenerate into build/char/lib and compare byte-for-byte with lib/ (CI)
make -C char -j2 accuracy   # independent single-DUT re-simulation, one arc per cell, tt+ss, within 10 %
make -C char tools          # OpenSTA (no warnings, times checks/chain.v) and Yosys read every lib
make -C char drive          # cells stating `drive: REF` (RH_NAND2/NOR2) drive their load as REF does: slopes
                            # over load within drive_tolerance (cells.yaml: 10 % tt, 20 % ss/ff); checks/drive.py
make -C char verilog        # specify delays in verilog/ match lib/ (tt); Icarus -gspecify test; Yosys parse
make -C char unit           # python3 -m unittest (Liberty writer/reader, logic, LEF, deck/log parser)
make -C char report         # reports/liberty.md (ours vs sky130_fd_sc_hs/hd at 50 ps, 5 fF)
make -C char -j2 test       # unit check accuracy drive tools verilog
```
Needs: python3 + PyYAML, ngspice, the PDK (`$PDK_ROOT`), build/pex/<CELL>.spice from `make -C work lpe`
(the `lpe` prerequisite calls it), OpenSTA `sta`, yosys, iverilog; `report` also needs `$FLOW_HOME` (hs lib).

## How it works
- `cells.yaml`: index values (stated there and in each lib header), corners, per cell its kind and
  output functions (Liberty syntax). Arcs, unateness and sensitising states (`when` when there is more
  than one) are derived from the function (`arleqchar/logic.py`).
- `arleqchar/run.py CELLS_YAML CELL CORNER NETLIST OUT.json`: writes one deck (`arleqchar/spice.py`) and
  runs **one** `ngspice -b` session per cell and corner, so the models load once (~4 s):
  - **one DUT**: each input a PULSE source behind a 0 V ammeter (pin capacitance), the DUT's own
    supply source (energy), a load capacitor per output;
  - leakage: per input state, `alter` the inputs to it and `op` at gmin 1e-15;
  - per point (arc, sensitising state, load): `alter` the side inputs to the state and the loads
    (the other outputs unloaded), then per slew `alter` the ramp and run one `tran` with both edges
    (input rise, then fall), `meas` of raw crossing times and integrals, `echo RES ...`, `destroy all`
    (RH_INV_X1: 49 transients; RH_MAJ3D_X1: 12 arcs x 7 loads x 7 slews = 588);
  - each transient lasts as long as its own load takes to settle: half-period = max(0.3 ns +
    `settle_ns_per_pf` x load, `settle_min_ns` 2 ns) + ramp, and its step floor is its load's
    (`step_floor`: 1 ps to load 3, 5 ps for loads 4-5, 10 ps for load 6);
  - Python turns the measures into tables: 50 % delays, 20-80 % transitions, internal power
    = edge supply energy - C·VDD²/2 (kit convention, pJ), pin cap = input charge / VDD at 50 ps and
    the smallest load; it fails when a measure is missing or an output did not settle to its rail.
  - Why one DUT: ngspice's cost per copy grows with the circuit, and copies sharing a transient all
    wait out the largest load's settle at the smallest load's step. Measured on RH_MAJ3D_X1 at tt,
    load 150 fF, 7 slews: 12 copies in one netlist 152 s, one copy 7.2 s; loads 0-3, 12 copies 56 s,
    one copy 3.0 s. The whole cell went from ~23 CPU-min per corner (84 copies, load groups) to
    **242 s** at tt, RH_MAJ3_X1 from 170-234 s to **64 s**, RH_INV_X1 7 s (each with ~4 s of model
    load; a rerun gives byte-equal JSON). Against the old multi-copy tables: delays within 0.5 %,
    transitions within 1 % except at the 1.5 ns slew and small loads, where the old shared-step
    values were up to 6.7 % off a 0.2 ps-step reference and the new ones are within 0.6 % of it
    (RH_MAJ3_X1, C->X, 1.5 ns / 0.5 fF rise: old 54.4 ps, new 51.5, reference 51.2).
  - A weaker output takes a load class of its own (`out_loads`): RH_MAJ3D_X1's DIS (AOI31 pull-up,
    two 0.64 um hvt pfets in series) rises 20-80 % in 3.7 ns (tt) / 5.4 ns (ss) into 150 fF, so it
    is tabled on class `xh` (to 40 fF, where its ss rise reaches the 1.5 ns input limit) and
    states that `max_capacitance`.
  - Netlist order: each session reads `<rundir>/netlist.spice`, the extracted netlist with its elements
    sorted and renamed (`run.stable_netlist`): Magic's element order varies between extractions and
    moved sub-fA leakage in its 8th digit, so a regenerated file differed from the committed one.
  - Time step: max step = ramp/100 clamped to [1 ps, 5 ps], or the load's floor when larger (within
    1 % of a 0.1 ps reference over the whole RH_INV_X4 table; ramp/25 was off by up to 9 %; a lone
    DUT's fast output under a slow ramp needs the 5 ps cap: RH_MAJ3_X1 at 1.5 ns / 0.5 fF rise
    transition 60.3 ps at a 20 ps cap, 57.9 ps at 5 ps, 57.8 ps at 0.5 ps).
- `arleqchar/writelib.py`: assembles the corner's Liberty from the JSON files with fixed decimal
  formatting (6 decimals; leakage 9) — same inputs give the same bytes. The header records the model
  file and section, thresholds, index values and a hash of each netlist.
- Tap and fill cells are left out of the Liberty, like the kit's; decap and tie cells carry leakage only.
  The antenna diode (kind `diode`, RH_DIODE, as the kit's diode_2) carries leakage per input state (the
  junction current enters through its pin, so that input's power counts; gmin 1e-18) and its pin's
  capacitance (input charge / VDD of one 50 ps rise and fall), from one session (`spice.pin_deck`), no arcs.

## Measured run time
`rm -rf build/char && make -C char -j2 check` (24 sessions) on the shared 8-core box at load 2.5-4:
**120 s wall, 223 s CPU** (130 s at load 4-7). Accuracy 13 s, tools < 1 s, unit < 1 s.
The whole `rm -rf build/char && make -C char -j2 test` (load 1-2): **120 s wall, 239 s CPU**.

## Sequential cells (ff / latch) — `arleqchar/seq.py`, `arleqchar/seqmodel.py`
Cells: RH_DICE_DLATCH_P_X1 (GATE high transparent), RH_DICE_DLATCH_N_X1, RH_DICE_DFF_X1 (rising
edge), RH_DICE_DFFR_X1 (async active-low clear). `cells.yaml` kinds `ff`/`latch` with `clock`,
`active`, `data`, `output`, optional `clear`; `constraint_slews` (0.01/0.25/1.5 ns) and
`constraint_load` (5 fF) are stated there and in the lib header.
- **One ngspice session per cell and corner**, driven through a pipe (`ngspice -p`): models and
  netlist load once; Python sends `alter @v<pin>0[pwl] = [...]`, `tran`, `meas`, `destroy all`
  and decides the next transient (the searches adapt, which a `.control` loop could only do with
  shell-variable arithmetic). The whole command/answer transcript is `<rundir>/ngspice.log`.
- **One DUT copy.** Measured here: ngspice's cost per copy grows with the circuit (1 copy 0.30 s,
  4 copies 1.7 s, 10 copies 8.1 s for the same 652-point DFF transient), and a search is cheapest
  as a sequential regula falsi, so every transient simulates one copy (K in seq.py).
- Tables (7x7, 20 ps max step or ramp/100; checked against a 0.1 ps step: CLK->Q within 0.3 %,
  transition 2 % at 5 fF): per (slew, load) one transient: fast clock pulse to load Q = 0, data
  edge, clock edge (Q rises), inactive clock edge, data edge, clock edge (Q falls), inactive edge,
  active edge with D = Q. Gives clock->Q, internal power (E - CV²/2), clock-pin (hidden) power from
  the edges that do not move Q (smallest load), clock and data pin capacitance (50 ps). Latch
  D->Q (open latch, data slew swept) and clear->Q (cell_fall only) the same way. Windows: 0.8 ns +
  settle_ns_per_pf x load; the run fails when Q is not within 3 % of its rail.
- Constraints (setup/hold rise/fall, recovery/removal, 3x3; min_pulse_width 3 values): one offset
  per transient; pass = Q reaches the expected level with its delay (from the clock, or from D for
  a latch setup) within **10 % of the unconstrained delay**, which is taken from the tables just
  measured at the constraint load (no reference runs); latch hold and removal: Q must not move.
  A latch with a clear (RH_DICE_DLATCHR_*) takes recovery and removal against its closing edge, as the
  kit's dlrtp/dlrtn do: the latch open with D = 1 and the clear asserted, the clear released x before
  (recovery: Q must end at 1, a level criterion, no delay) or after (removal: Q must stay 0) the closing
  edge. `data_lead_ns` (cells.yaml) keeps D set up, and a latch open in the initialising pulses, for the
  cells whose writes are slow (the DICE flip-flops 2.0 ns, the reset latches 1.5 ns).
  Search: bracket from the neighbouring table point (additive prediction), then regula falsi
  (Illinois) on the push-out margin, bisection where the cell failed outright (an aborted
  transient is a fail), stop at a 5 ps bracket or a margin within 1 % of the delay. 4-9 trials per
  point. A min pulse width is 50 %-50 % and at least the 0-100 % ramp (narrower pulses do not
  reach the rails): at 0.25/1.5 ns slews the table holds that bound.
- Leakage per (inputs, Q) state: `seqmodel.leakage_walk` visits every valid state from a loaded Q
  without disturbing Q (checked by the functional model in the unit tests); one quiet transient
  per Q value at gmin 1e-15 with **gear** integration (trapezoidal rings at the 0.1-1 nW level:
  it gave -1.7..+0.3 nW, gear 0.037-0.046 nW). Each state is held **5 us** (max step 0.5 us; the
  quiet circuit costs ~0.1 s) and averaged over the last 1 us: in RH_DICE_DFFR_X1 with D = 1 and
  RESET_B = 0 the node inside the NAND2 stack settles by subthreshold current over microseconds
  (2 ns hold: 10.7 nW, 60 ns: 0.5 nW, 5 us: 0.033 nW, 20 us: 0.029 nW, other states unchanged).
- Liberty: `ff`/`latch` group (IQ, IQ_N; clocked_on/next_state/clear, enable/data_in), clock pin
  `clock : true` with 1-D internal_power and `min_pulse_width` timing groups, data/clear pins with
  setup_/hold_/recovery_/removal_ groups (constraint_3x3: related x constrained pin transition),
  Q with rising_edge / falling_edge (non_unate), latch D->Q (combinational), clear (positive_unate,
  cell_fall/fall_transition). Templates and header lines for them only appear when a sequential
  cell is in the lib (the committed combinational libs are unchanged).
- Status (2026-12-16 07:10): the latch layouts are committed, so RH_DICE_DLATCH_P/N_X1 are in `CELLS`
  and the committed libs must be regenerated with them (`make -C char -j2 all`, then commit lib/;
  the MAJ3 layouts changed in 884f448 too). Extracted latches, all three corners, three sessions at
  a time: 1 min 10 s wall (19-25 s each); accuracy at tt/ss within 1.6 %. Status 15:40: the flops
  (composites) and the reset latches are drawn and in the libs too; `make -C char accuracy`: 30 arcs
  within 10 %.
- Makefile: a sequential cell joins `CELLS` (and so `all`/`check`) when its layout
  `design/ARLEQ_RH_SKY130A/<CELL>.mag` exists; it is then characterised from `build/pex` like every
  cell. Until then: `make -C char -j2 seqdev [SEQ_NETDIR=../build/xschem]` -> `build/char/dev/lib`
  (never committed; area 0 when the LEF has no macro yet), `make -C char seqdev-tools`.
- Checks: `tools.sh` (when the lib has the DICE cells) runs `checks/sta_seq.tcl` on `checks/seq.v`
  (reg-to-reg r1/CLK -> INV -> r2/D with setup and hold, recovery, pulse widths; no warnings) and
  Yosys `dfflibmap` on `checks/map.v` ($_DFF_P_ -> RH_DICE_DFF_X1, $_DFF_PN0_ -> RH_DICE_DFFR_X1).
  `accuracy.py`: clock->Q of each flop/latch re-simulated by its own PWL bench (0.2 ps step);
  `ARLEQ_PEX_DIR` points it at other netlists. `specify.py` writes edge paths
  (`(posedge CLK => (Q +: D))`, `(negedge RESET_B => (Q +: RESET_B))`, latch `(D => Q)`);
  `checks/specify.py ../lib --write ../verilog/ARLEQ_RH_SKY130A.v` fills them under `// path delays`.

### Measured (sequential, 2026-12-16, shared 8-core box at load 14-30: others' SEU sweeps)
Per session (the JSON `times`, wall, without the ~5-8 s model load), search trials in brackets:

| cell | tt | ss | ff |
|---|---|---|---|
| RH_DICE_DLATCH_P_X1 | 37 s (234) | 34 s (240) | 40 s (234) |
| RH_DICE_DLATCH_N_X1 | 33 s (222) | 31 s (219) | 29 s (218) |
| RH_DICE_DFF_X1 | 38 s (226) | 50 s (247) | 57 s (238) |
| RH_DICE_DFFR_X1 | 142 s (342) | 126 s (388) | 130 s (349) |

All 12 sessions, two at a time (`xargs -P2`, the same commands `make -j2 seqdev` runs), xschem
revision-2 netlists: **8 min 19 s wall, 9 min 20 s user** at load 28 (an earlier run at load 14:
~560 CPU-s). On two otherwise idle cores that is about **4.5-5 min**; the extracted netlists add
parasitic capacitors only (the extracted latch P: 28 s at tt, load 12). Re-measure in CI.
The combinational cells' RH_MAJ3_* sessions (42 copies in one transient) took ~17 CPU-min each at
ff under the same load: the per-copy cost growth above applies to them too.
