# RH_FILL2

Library ARLEQ_RH_SKY130A. Schematic `RH_FILL2.sch`, symbol `RH_FILL2.sym`, layout `RH_FILL2.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Filler, 2 sites: rails and wells only, no devices.

## Pins

| pin | direction | layer |
|---|---|---|
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |

## Size

2 sites x 0.48 um = 0.96 um wide, 3.33 um high; area 3.1968 um^2.

## Devices

None (no transistors).

## Measured

<!-- figures: filled by make -C work datasheets -->
