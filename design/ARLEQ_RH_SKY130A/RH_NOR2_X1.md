# RH_NOR2_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_NOR2_X1.sch`, symbol `RH_NOR2_X1.sym`, layout `RH_NOR2_X1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

2-input NOR, drive 1: Y = !(A | B). 2 series pfet stacks (A at VPWR, B at Y) of 1.12 um in parallel, and 2 nfets of 0.42 um per input in parallel: each edge as strong as RH_INV_X1 (a stack of two 1.12 um pfets carries 0.51x the current of one, so 2 stacks match RH_INV_X1's 1.12 um; 2 x 0.42 um nfets give 0.84 um against its 0.74 um, 0.42 um being the smallest nfet_01v8 width).

## Drive

Checked by `make -C char drive` (`char/checks/drive.py`, in `make test`): the slope over load of every
delay and transition table of every arc (input slew 50 ps, 5 fF to the class's second-largest load) is
within 10 % of RH_INV_X1's at tt and within 20 % at ss and ff (`drive_tolerance` in `char/cells.yaml`).
Measured (slope / RH_INV_X1's slope, over the 8 tables, `python3 char/checks/drive.py char/cells.yaml lib`):
tt 0.93-1.03x, ss 1.03-1.08x, ff 0.89-0.95x; a series stack weakens more than a single device at 1.6 V, 100 C.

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

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_NOR2_X1/tran.spi`, measures `sim/RH_NOR2_X1/tran.meas`, spec `sim/RH_NOR2_X1/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output rising (50 %) (ps) | 96.2 | 133 | tt [77, 115] pass; ss [106, 160] pass |
| Delay A to output falling (50 %) (ps) | 52.5 | 78.7 | tt [42, 63] pass; ss [63, 94.4] pass |
| Output rise transition (20-80 %) (ps) | 77.4 | 111 | tt [61.9, 92.9] pass; ss [88.8, 133] pass |
| Output fall transition (20-80 %) (ps) | 33.6 | 56 | tt [26.9, 40.3] pass; ss [44.8, 67.2] pass |
| Delay B to output rising (50 %) (ps) | 81.8 | 113 | tt [65.4, 98.2] pass; ss [90.4, 136] pass |
| Delay B to output falling (50 %) (ps) | 45 | 65.8 | tt [36, 54] pass; ss [52.6, 79] pass |
| Internal energy per output transition, mean(rise, fall) - CV^2/2 (fJ) | 10.1 | 8.33 | tt [8.08, 12.1] pass; ss [6.66, 10] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__nor2_1 (tt, 50 ps / 5 fF): t_rise 93.0 ps, t_fall 40.7 ps, E 11.84 fJ, 3 sites.
