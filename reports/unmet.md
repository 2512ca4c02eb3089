# Unmet figures

The one list of aims not yet reached and cells left out of a gate. `make test` prints it last, after
every gate passed, with its row count; no release is cut while it holds a row. A change that meets a
figure removes its row in the same commit (`tools/test_unmet.py` ties the area and clock->Q rows to
the "NOT met" lines of `reports/hardened_cells.md`, the two-input gates' area rows to
`reports/row_cells.md`). One table, one row per figure; an item of `../shared/brief.md` that no gate
proves yet is a row named `brief <ID>`.

| figure | aim | measured | command |
|---|---|---|---|
| RH_DICE_DLATCH_P_X1 area | <= 1.5x hs dlxtp_1 (38.362 um^2, 24 sites) | 47.952 um^2 = 1.87x (30 sites) | `python3 sim/tools/hardened_report.py` -> `reports/hardened_cells.md` |
| RH_DICE_DLATCH_N_X1 area | <= 1.5x hs dlxtp_1 (38.362 um^2, 24 sites) | 54.346 um^2 = 2.12x hs dlxtp_1, 2.43x hs dlxtn_1 (34 sites) | `python3 sim/tools/hardened_report.py` -> `reports/hardened_cells.md` |
| RH_DICE_DFF_X1 area | <= 1.6x hs dfxtp_1 (43.476 um^2) | 105.494 um^2 = 3.88x (66 sites) | `python3 sim/tools/hardened_report.py` -> `reports/hardened_cells.md` |
| RH_DICE_DFF_X1 clock->Q, tt | <= 1.3x hs dfxtp_1 (249.3 / 269.4 ps rise / fall) | 260.2 / 300.5 ps = 1.36x / 1.45x | `python3 sim/tools/hardened_report.py` -> `reports/hardened_cells.md` |
| RH_DICE_DFFR_X1 area | <= 1.6x hs dfrtp_1 (the DICE DFF aim; 58.821 um^2) | 123.077 um^2 = 3.35x (77 sites) | `python3 sim/tools/hardened_report.py` -> `reports/hardened_cells.md` |
| Liberty regeneration time, 3 corners, 2 cores | < 15 min wall, every run | 18 min 03 s (1083 s) and 18 min 59 s (1139 s) with 24 characterised cells in the clean-clone CI runs at cfdf73c and 7d9b90e (2026-12-17); with 19 cells 11 min 05 s - 11 min 55 s in four CI runs, 17 min 52 s and 19 min 30 s in earlier runs (README, CI time) | `rm -rf build/char && time taskset -c 0,1 make -C char -j2 all`; `make -C char test` prints it |
| RH_MAJ3D_X1 in the routed block | every cell placed and routed in `flow/` | left out: DIS has no legal router access (57/24/18 violations in three set-ups), an mcon on X 0.086 um from the cell's own mcon (mcon.2); the LEF has no cut OBS | `make -C flow check` -> `reports/block.md` |
| wire resistance in the simulated extractions | benches, Liberty and single-event decks on an RC extraction | capacitance only (`work/magic/ext.tcl`, `ext2spice cthresh 0`, no `extresist`) | `grep -n extresist work/magic/*.tcl` (no match) |
| RH_NAND2_X1 area | no larger than hs nand2_1 (3 sites) | 6 sites = 2.00x: two fingered nfet stacks so its fall matches RH_INV_X1 (hs nand2_1's fall is 1.50x weaker than hs inv_1's); 1.20x hs nand2_2 (5 sites), the hs cell nearer its drive | `make -C sim report` -> `reports/row_cells.md` |
| RH_NAND2_X2 area | no larger than hs nand2_2 (5 sites) | 10 sites = 2.00x (four fingered stacks, drive of RH_INV_X2) | `make -C sim report` -> `reports/row_cells.md` |
| RH_NOR2_X1 area | no larger than hs nor2_1 (3 sites) | 6 sites = 2.00x: two pfet stacks so its rise matches RH_INV_X1 (hs nor2_1's rise is 2.08x weaker than hs inv_1's); 1.20x hs nor2_2 (5 sites) | `make -C sim report` -> `reports/row_cells.md` |
| RH_NOR2_X2 area | no larger than hs nor2_2 (5 sites) | 10 sites = 2.00x (four pfet stacks, drive of RH_INV_X2) | `make -C sim report` -> `reports/row_cells.md` |
| RH_NAND2_X1/X2, RH_NOR2_X1/X2, RH_DECAP in the routed block | every cell placed and routed in `flow/` (brief C6) | left out: the block is instanced cell by cell (`flow/rh_tmr_chain.v`) and uses none of them; RH_DIODE is placed by `repair_antennas` (1, on `clk`) | `make -C flow check` -> `reports/block.md` |
| brief R5: gcd through the stock flow | ORFS's gcd synthesised, placed, routed, merged GDS clean in DRC, LVS and antenna | synthesised only: `make -C synth check` maps it with both ABC scripts and proves it equal (565 / 739 cells, 2.52x / 2.82x hs area); not placed or routed | `make -C synth check` -> `reports/synth_gcd.md` |
| brief C7: LVS of the routed block | the merged GDS of every routed block matches its netlist in netgen | not built: the block is checked for DRC and antenna only | `make -C flow check` |
| brief I7: access points legal against the real rules | every access point arleq reports is clean in the kit's KLayout deck with an mcon dropped on it | not built: no gate drops an mcon on arleq's access points | `arleq check --only pin-access` |
| brief P8: findings report over sky130_fd_sc_hd | a committed report, each finding confirmed true | not built: `make bench` runs arleq on hd (findings printed, not committed or confirmed) | `make bench` |
| brief C10: XOR against the kit | no cell equal to a kit cell in diff, poly and met1 | not built | - |
| brief C11-C15: CI damages caught | a spacing cut, a removed contact, swapped inputs / a cut inner node, a moved LEF pin, a halved Liberty delay, each caught in CI | not built (arleq's own damaged cases in `tests/cases/` cover its geometric checks only) | - |
| brief R1: must-fail cases for every gate | a case just past each limit, each side and kind, run in CI | partly: arleq's checks, `synth/`, `make -C char drive`, the block's antenna mark, the unmet list have them; Magic/KLayout DRC, LVS, the extracted-vs-Verilog check, the Liberty compare and 10 % re-simulation, tap pitch, single-event check and the block checks do not | `make test` |
| brief R2: timing spec of the blocks | a test compares the blocks' SDC, derates, limits and corner-RC pairs with a written spec | not built: a two-line SDC, tt only | - |
| brief R3: every Liberty entry type against an independent simulation | every entry type of every cell at every corner compared | partly: `make -C char accuracy` re-simulates one arc per output (42 arcs) at tt and ss; power, leakage, capacitance, constraints, limits and ff not compared | `make -C char accuracy` |
| brief N1-N4: next release | antenna check, metal-density check, hdll profile, 2.72 um template profile | not built (the routed block has OpenROAD's antenna check as a pass mark; arleq has none of the four) | - |
