# RH_TAP

Library ARLEQ_RH_SKY130A. Schematic `RH_TAP.sch`, symbol `RH_TAP.sym`, layout `RH_TAP.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Well/substrate tap: an n-tap ties the n-well (VPB) to VPWR and a p-tap ties the p-well (VNB) to VGND. No transistors.

Schematic: two 0-ohm resistors (`devices/res.sym`, value=0) R1 VNB-VGND and R2 VPWR-VPB stand for the diffusion ties. They match a layout netlist written with `ext2spice short resistor`; with plain `ext2spice lvs` Magic drops the shorted ports and netgen reports the empty cell as "not checked" (pin lists equivalent).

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

<!-- figures: filled by make -C sim report -->
