# RH_INV_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_INV_X1.sch`, symbol `RH_INV_X1.sym`, layout `RH_INV_X1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Inverter, drive 1 (one N/P finger pair).

## Truth table

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| Y | output | li1 |

## Size

2 sites x 0.48 um = 0.96 um wide, 3.33 um high; area 3.1968 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | Y | A | VGND | VNB | 0.74 | 0.15 |
| MP1 | pfet_01v8_hvt | Y | A | VPWR | VPB | 1.12 | 0.15 |

One finger per device (nf=1, mult=1).

## Measured

<!-- figures: filled by make -C sim report -->
