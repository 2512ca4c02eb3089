# arleq check: ARLEQ_RH_SKY130A

- arleq 0.1.0
- profile: sky130-rh333
- cells: 3, failing: 1
- note: no GDS at build/gds/ARLEQ_RH_SKY130A.gds (build it, or pass --gds)
- note: abutment: 3 cells, 72 placements covered, 148 profile pairs compared

| cell | convention | mag-use-path | grid | site-width | cell-height | rails | wells | abutment | mag-gds | spec | lef-macro | lef-pin-shape | lef-obs | lef-grid | pin-access | array-route | lef-antenna |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| RH_FILL1 | pass | pass | pass | pass | pass | pass | pass | pass | skipped | skipped | skipped | skipped | skipped | skipped | skipped | skipped | skipped |
| RH_INV_X1 | pass | pass | pass | pass | pass | pass | **FAIL 1** | pass | skipped | skipped | skipped | skipped | skipped | skipped | skipped | skipped | skipped |
| RH_TAP | pass | pass | pass | pass | pass | pass | pass | pass | skipped | skipped | skipped | skipped | skipped | skipped | skipped | skipped | skipped |

## Findings

- `RH_INV_X1` **wells**: mag: nwell does not fill y 1.445..3.330 across the cell; missing from (0.000, 1.445) to (0.960, 1.495) (at 0.000, 1.445)

## Skipped

- `RH_FILL1` mag-gds: no GDS at build/gds/ARLEQ_RH_SKY130A.gds (build it, or pass --gds)
- `RH_FILL1` spec: no measure output under build/sim/RH_FILL1/<corner>/ (run make -C sim all)
- `RH_FILL1` lef-macro: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_FILL1` lef-pin-shape: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_FILL1` lef-obs: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_FILL1` lef-grid: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_FILL1` pin-access: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_FILL1` array-route: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_FILL1` lef-antenna: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_INV_X1` mag-gds: no GDS at build/gds/ARLEQ_RH_SKY130A.gds (build it, or pass --gds)
- `RH_INV_X1` spec: no measure output under build/sim/RH_INV_X1/<corner>/ (run make -C sim all)
- `RH_INV_X1` lef-macro: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_INV_X1` lef-pin-shape: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_INV_X1` lef-obs: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_INV_X1` lef-grid: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_INV_X1` pin-access: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_INV_X1` array-route: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_INV_X1` lef-antenna: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_TAP` mag-gds: no GDS at build/gds/ARLEQ_RH_SKY130A.gds (build it, or pass --gds)
- `RH_TAP` spec: no measure output under build/sim/RH_TAP/<corner>/ (run make -C sim all)
- `RH_TAP` lef-macro: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_TAP` lef-pin-shape: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_TAP` lef-obs: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_TAP` lef-grid: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_TAP` pin-access: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_TAP` array-route: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
- `RH_TAP` lef-antenna: no LEF at lef/ARLEQ_RH_SKY130A.lef (pass --lef)
