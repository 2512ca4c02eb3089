# RH_NOR2_X2

Library ARLEQ_RH_SKY130A. Schematic `RH_NOR2_X2.sch`, symbol `RH_NOR2_X2.sym`, layout `RH_NOR2_X2.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

2-input NOR, drive 2: Y = !(A | B). 4 series pfet stacks (A at VPWR, B at Y) of 1.12 um in parallel, and 4 nfets of 0.42 um per input in parallel: each edge as strong as RH_INV_X2 (a stack of two 1.12 um pfets carries 0.51x the current of one, so 4 stacks match RH_INV_X2's 2.24 um; 4 x 0.42 um nfets give 1.68 um against its 1.48 um, 0.42 um being the smallest nfet_01v8 width).

## Drive

Checked by `make -C char drive` (`char/checks/drive.py`, in `make test`): the slope over load of every
delay and transition table of every arc (input slew 50 ps, 5 fF to the class's second-largest load) is
within 10 % of RH_INV_X2's at tt and within 20 % at ss and ff (`drive_tolerance` in `char/cells.yaml`).
Measured (slope / RH_INV_X2's slope, over the 8 tables, `python3 char/checks/drive.py char/cells.yaml lib`):
tt 0.93-1.03x, ss 1.03-1.08x, ff 0.87-0.95x; a series stack weakens more than a single device at 1.6 V, 100 C.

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

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_NOR2_X2/tran.spi`, measures `sim/RH_NOR2_X2/tran.meas`, spec `sim/RH_NOR2_X2/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output rising (50 %) (ps) | 79.3 | 109 | tt [63.4, 95.2] pass; ss [87.2, 131] pass |
| Delay A to output falling (50 %) (ps) | 45.6 | 67.3 | tt [36.5, 54.7] pass; ss [53.8, 80.8] pass |
| Output rise transition (20-80 %) (ps) | 54.9 | 78.7 | tt [43.9, 65.9] pass; ss [63, 94.4] pass |
| Output fall transition (20-80 %) (ps) | 25.9 | 41.8 | tt [20.7, 31.1] pass; ss [33.4, 50.2] pass |
| Delay B to output rising (50 %) (ps) | 64.7 | 88.4 | tt [51.8, 77.6] pass; ss [70.7, 106] pass |
| Delay B to output falling (50 %) (ps) | 37.9 | 54.6 | tt [30.3, 45.5] pass; ss [43.7, 65.5] pass |
| Internal energy per output transition, mean(rise, fall) - CV^2/2 (fJ) | 20.1 | 16.7 | tt [16.1, 24.1] pass; ss [13.4, 20] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__nor2_2 (tt, 50 ps / 5 fF): t_rise 76.8 ps, t_fall 48.9 ps, E 21.24 fJ, 5 sites.
