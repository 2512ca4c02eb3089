# arleq check: ARLEQ_RH_SKY130A

- arleq 0.1.0
- profile: sky130-rh333
- cells: 3, failing: 0
- note: no GDS at build/gds/ARLEQ_RH_SKY130A.gds (build it, or pass --gds)
- note: abutment: 3 cells, 72 placements covered, 142 profile pairs compared

| cell | convention | mag-use-path | grid | site-width | cell-height | rails | wells | abutment | mag-gds | spec |
|---|---|---|---|---|---|---|---|---|---|---|
| RH_FILL1 | pass | pass | pass | pass | pass | pass | pass | pass | skipped | skipped |
| RH_INV_X1 | pass | pass | pass | pass | pass | pass | pass | pass | skipped | skipped |
| RH_TAP | pass | pass | pass | pass | pass | pass | pass | pass | skipped | skipped |

## Findings

None.

## Skipped

- `RH_FILL1` mag-gds: no GDS at build/gds/ARLEQ_RH_SKY130A.gds (build it, or pass --gds)
- `RH_FILL1` spec: no measure output under build/sim/RH_FILL1/<corner>/ (run make -C sim all)
- `RH_INV_X1` mag-gds: no GDS at build/gds/ARLEQ_RH_SKY130A.gds (build it, or pass --gds)
- `RH_INV_X1` spec: no measure output under build/sim/RH_INV_X1/<corner>/ (run make -C sim all)
- `RH_TAP` mag-gds: no GDS at build/gds/ARLEQ_RH_SKY130A.gds (build it, or pass --gds)
- `RH_TAP` spec: no measure output under build/sim/RH_TAP/<corner>/ (run make -C sim all)
