# RH_NOR2_X2

Library ARLEQ_RH_SKY130A. Schematic `RH_NOR2_X2.sch`, symbol `RH_NOR2_X2.sym`, layout `RH_NOR2_X2.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

2-input NOR, drive 2: Y = !(A | B). 4 series pfet stacks (A at VPWR, B at Y) of 1.12 um in parallel, and 4 nfets of 0.42 um per input in parallel: each edge as strong as RH_INV_X2 (a stack of two 1.12 um pfets carries 0.51x the current of one, so 4 stacks match RH_INV_X2's 2.24 um; 4 x 0.42 um nfets give 1.68 um against its 1.48 um, 0.42 um being the smallest nfet_01v8 width).

## Drive

Checked by `make -C char drive` (`char/checks/drive.py`, in `make test`): the slope over load of every
delay and transition table of every arc (input slew 50 ps, 5 fF to the class's second-largest load) is
within 10 % of RH_INV_X2's, at tt, ss and ff.

## Truth table

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| B | input | li1 |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| Y | output | li1 |

## Size

10 sites x 0.48 um = 4.80 um wide, 3.33 um high; area 15.9840 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MP1 | pfet_01v8_hvt | P1 | A | VPWR | VPB | 1.12 | 0.15 |
| MP2 | pfet_01v8_hvt | Y | B | P1 | VPB | 1.12 | 0.15 |
| MN1 | nfet_01v8 | Y | A | VGND | VNB | 0.42 | 0.15 |
| MN2 | nfet_01v8 | Y | B | VGND | VNB | 0.42 | 0.15 |
| MP3 | pfet_01v8_hvt | P2 | A | VPWR | VPB | 1.12 | 0.15 |
| MP4 | pfet_01v8_hvt | Y | B | P2 | VPB | 1.12 | 0.15 |
| MN3 | nfet_01v8 | Y | A | VGND | VNB | 0.42 | 0.15 |
| MN4 | nfet_01v8 | Y | B | VGND | VNB | 0.42 | 0.15 |
| MP5 | pfet_01v8_hvt | P3 | A | VPWR | VPB | 1.12 | 0.15 |
| MP6 | pfet_01v8_hvt | Y | B | P3 | VPB | 1.12 | 0.15 |
| MN5 | nfet_01v8 | Y | A | VGND | VNB | 0.42 | 0.15 |
| MN6 | nfet_01v8 | Y | B | VGND | VNB | 0.42 | 0.15 |
| MP7 | pfet_01v8_hvt | P4 | A | VPWR | VPB | 1.12 | 0.15 |
| MP8 | pfet_01v8_hvt | Y | B | P4 | VPB | 1.12 | 0.15 |
| MN7 | nfet_01v8 | Y | A | VGND | VNB | 0.42 | 0.15 |
| MN8 | nfet_01v8 | Y | B | VGND | VNB | 0.42 | 0.15 |

One finger per device (nf=1, mult=1); 16 devices. Internal nets P1, P2, P3, P4: the node inside each series stack
(uncontacted diffusion in the layout).

## Measured

<!-- figures: filled by make -C sim report -->
