# RH_NAND2_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_NAND2_X1.sch`, symbol `RH_NAND2_X1.sym`, layout `RH_NAND2_X1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

2-input NAND, drive 1: Y = !(A & B). 2 series nfet stacks (A at VGND, B at Y) of 0.64 um in parallel, and 2 pfets of 0.56 um per input in parallel: each edge as strong as RH_INV_X1 (a stack of two 0.64 um nfets carries 0.51x the current of one 0.74 um nfet, so 2 of them match RH_INV_X1's 0.74 um; 2 x 0.56 um pfets match its 1.12 um).

## Drive

Checked by `make -C char drive` (`char/checks/drive.py`, in `make test`): the slope over load of every
delay and transition table of every arc (input slew 50 ps, 5 fF to the class's second-largest load) is
within 10 % of RH_INV_X1's at tt and within 20 % at ss and ff (`drive_tolerance` in `char/cells.yaml`).
Measured (slope / RH_INV_X1's slope, over the 8 tables, `python3 char/checks/drive.py char/cells.yaml lib`):
tt 0.99-1.02x, ss 1.08-1.11x, ff 0.84-0.94x; a series stack weakens more than a single device at 1.6 V, 100 C.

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

6 sites x 0.48 um = 2.88 um wide, 3.33 um high; area 9.5904 um^2.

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

One finger per device (nf=1, mult=1); 8 devices. Internal nets N1, N2: the node inside each series stack
(uncontacted diffusion in the layout).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_NAND2_X1/tran.spi`, measures `sim/RH_NAND2_X1/tran.meas`, spec `sim/RH_NAND2_X1/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output rising (50 %) (ps) | 102 | 145 | tt [80.8, 121] pass; ss [115, 173] pass |
| Delay A to output falling (50 %) (ps) | 46.4 | 69.3 | tt [36.9, 55.3] pass; ss [55, 82.6] pass |
| Output rise transition (20-80 %) (ps) | 86.8 | 129 | tt [68.9, 103] pass; ss [102, 154] pass |
| Output fall transition (20-80 %) (ps) | 30.4 | 49.2 | tt [24.1, 36.1] pass; ss [39, 58.4] pass |
| Delay B to output rising (50 %) (ps) | 83.2 | 117 | tt [66.3, 99.5] pass; ss [93.6, 140] pass |
| Delay B to output falling (50 %) (ps) | 43.5 | 62.8 | tt [34.7, 52.1] pass; ss [50.1, 75.1] pass |
| Internal energy per output transition, mean(rise, fall) - CV^2/2 (fJ) | 8.54 | 7.09 | tt [6.72, 10.1] pass; ss [5.58, 8.36] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__nand2_1 (tt, 50 ps / 5 fF): t_rise 58.2 ps, t_fall 48.2 ps, E 8.46 fJ, 3 sites.
