# RH_NAND2_X2

Library ARLEQ_RH_SKY130A. Schematic `RH_NAND2_X2.sch`, symbol `RH_NAND2_X2.sym`, layout `RH_NAND2_X2.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

2-input NAND, drive 2: Y = !(A & B). 4 series nfet stacks (A at VGND, B at Y) of 0.64 um in parallel, and 4 pfets of 0.56 um per input in parallel: each edge as strong as RH_INV_X2 (a stack of two 0.64 um nfets carries 0.51x the current of one 0.74 um nfet, so 4 of them match RH_INV_X2's 1.48 um; 4 x 0.56 um pfets match its 2.24 um).

## Drive

Checked by `make -C char drive` (`char/checks/drive.py`, in `make test`): the slope over load of every
delay and transition table of every arc (input slew 50 ps, 5 fF to the class's second-largest load) is
within 10 % of RH_INV_X2's at tt and within 20 % at ss and ff (`drive_tolerance` in `char/cells.yaml`).
Measured (slope / RH_INV_X2's slope, over the 8 tables, `python3 char/checks/drive.py char/cells.yaml lib`):
tt 0.98-1.03x, ss 1.08-1.11x, ff 0.84-0.95x; a series stack weakens more than a single device at 1.6 V, 100 C.

## Truth table

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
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
| MN1 | nfet_01v8 | N1 | A | VGND | VNB | 0.64 | 0.15 |
| MN2 | nfet_01v8 | Y | B | N1 | VNB | 0.64 | 0.15 |
| MP1 | pfet_01v8_hvt | Y | A | VPWR | VPB | 0.56 | 0.15 |
| MP2 | pfet_01v8_hvt | Y | B | VPWR | VPB | 0.56 | 0.15 |
| MN3 | nfet_01v8 | N2 | A | VGND | VNB | 0.64 | 0.15 |
| MN4 | nfet_01v8 | Y | B | N2 | VNB | 0.64 | 0.15 |
| MP3 | pfet_01v8_hvt | Y | A | VPWR | VPB | 0.56 | 0.15 |
| MP4 | pfet_01v8_hvt | Y | B | VPWR | VPB | 0.56 | 0.15 |
| MN5 | nfet_01v8 | N3 | A | VGND | VNB | 0.64 | 0.15 |
| MN6 | nfet_01v8 | Y | B | N3 | VNB | 0.64 | 0.15 |
| MP5 | pfet_01v8_hvt | Y | A | VPWR | VPB | 0.56 | 0.15 |
| MP6 | pfet_01v8_hvt | Y | B | VPWR | VPB | 0.56 | 0.15 |
| MN7 | nfet_01v8 | N4 | A | VGND | VNB | 0.64 | 0.15 |
| MN8 | nfet_01v8 | Y | B | N4 | VNB | 0.64 | 0.15 |
| MP7 | pfet_01v8_hvt | Y | A | VPWR | VPB | 0.56 | 0.15 |
| MP8 | pfet_01v8_hvt | Y | B | VPWR | VPB | 0.56 | 0.15 |

One finger per device (nf=1, mult=1); 16 devices. Internal nets N1, N2, N3, N4: the node inside each series stack
(uncontacted diffusion in the layout).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_NAND2_X2/tran.spi`, measures `sim/RH_NAND2_X2/tran.meas`, spec `sim/RH_NAND2_X2/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output rising (50 %) (ps) | 83.6 | 117 | tt [66.9, 100] pass; ss [93.6, 140] pass |
| Delay A to output falling (50 %) (ps) | 38.5 | 56.8 | tt [30.8, 46.2] pass; ss [45.4, 68.2] pass |
| Output rise transition (20-80 %) (ps) | 62.1 | 92.2 | tt [49.7, 74.5] pass; ss [73.8, 111] pass |
| Output fall transition (20-80 %) (ps) | 21.9 | 33.6 | tt [17.5, 26.3] pass; ss [26.9, 40.3] pass |
| Delay B to output rising (50 %) (ps) | 65.1 | 90 | tt [52.1, 78.1] pass; ss [72, 108] pass |
| Delay B to output falling (50 %) (ps) | 35.7 | 50.7 | tt [28.6, 42.8] pass; ss [40.6, 60.8] pass |
| Internal energy per output transition, mean(rise, fall) - CV^2/2 (fJ) | 16.4 | 13.7 | tt [13.1, 19.7] pass; ss [11, 16.4] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__nand2_2 (tt, 50 ps / 5 fF): t_rise 52.5 ps, t_fall 41.3 ps, E 16.74 fJ, 5 sites.
