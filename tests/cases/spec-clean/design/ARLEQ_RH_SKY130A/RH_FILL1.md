# RH_FILL1

Library ARLEQ_RH_SKY130A. Schematic `RH_FILL1.sch`, symbol `RH_FILL1.sym`, layout `RH_FILL1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Filler, 1 site: rails and wells only, no devices.

## Pins

| pin | direction | layer |
|---|---|---|
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |

## Size

1 site x 0.48 um = 0.48 um wide, 3.33 um high; area 1.5984 um^2.

## Devices

None (no transistors).

## Measured

<!-- figures: filled by make -C sim report -->
