# RH_NOR2_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_NOR2_X1.sch`, symbol `RH_NOR2_X1.sym`, layout `RH_NOR2_X1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

2-input NOR, drive 1: Y = !(A | B). 2 series pfet stacks (A at VPWR, B at Y) of 1.12 um in parallel, and 2 nfets of 0.42 um per input in parallel: each edge as strong as RH_INV_X1 (a stack of two 1.12 um pfets carries 0.51x the current of one, so 2 stacks match RH_INV_X1's 1.12 um; 2 x 0.42 um nfets give 0.84 um against its 0.74 um, 0.42 um being the smallest nfet_01v8 width).

## Drive

Checked by `make -C char drive` (`char/checks/drive.py`, in `make test`): the slope over load of every
delay and transition table of every arc (input slew 50 ps, 5 fF to the class's second-largest load) is
within 10 % of RH_INV_X1's, at tt, ss and ff.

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

6 sites x 0.48 um = 2.88 um wide, 3.33 um high; area 9.5904 um^2.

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

One finger per device (nf=1, mult=1); 8 devices. Internal nets P1, P2: the node inside each series stack
(uncontacted diffusion in the layout).

## Measured

<!-- figures: filled by make -C sim report -->
