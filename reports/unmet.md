# Unmet figures

The one list of aims not yet reached and cells left out of a gate. `make test` prints it last, after
every gate passed, with its row count; no release is cut while it holds a row. A change that meets a
figure removes its row in the same commit (`tools/test_unmet.py` ties the area and clock->Q rows to
the "NOT met" lines of `reports/hardened_cells.md`). One table, one row per figure.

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
