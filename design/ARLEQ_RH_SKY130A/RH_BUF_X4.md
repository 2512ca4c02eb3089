# RH_BUF_X4

Library ARLEQ_RH_SKY130A. Schematic `RH_BUF_X4.sch`, symbol `RH_BUF_X4.sym`, layout `RH_BUF_X4.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Non-inverting buffer, drive 4: input inverter (A -> A_N) then a 4-finger output inverter (A_N -> X).

## Truth table

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| X | output | li1 |

## Size

7 sites x 0.48 um = 3.36 um wide, 3.33 um high; area 11.1888 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | A_N | A | VGND | VNB | 0.74 | 0.15 |
| MP1 | pfet_01v8_hvt | A_N | A | VPWR | VPB | 1.12 | 0.15 |
| MN2 | nfet_01v8 | X | A_N | VGND | VNB | 0.74 | 0.15 |
| MN3 | nfet_01v8 | X | A_N | VGND | VNB | 0.74 | 0.15 |
| MN4 | nfet_01v8 | X | A_N | VGND | VNB | 0.74 | 0.15 |
| MN5 | nfet_01v8 | X | A_N | VGND | VNB | 0.74 | 0.15 |
| MP2 | pfet_01v8_hvt | X | A_N | VPWR | VPB | 1.12 | 0.15 |
| MP3 | pfet_01v8_hvt | X | A_N | VPWR | VPB | 1.12 | 0.15 |
| MP4 | pfet_01v8_hvt | X | A_N | VPWR | VPB | 1.12 | 0.15 |
| MP5 | pfet_01v8_hvt | X | A_N | VPWR | VPB | 1.12 | 0.15 |

One finger per device (nf=1, mult=1).

## Measured

<!-- figures: filled by make -C work datasheets -->
