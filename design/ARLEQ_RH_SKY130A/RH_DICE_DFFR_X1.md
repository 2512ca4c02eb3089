# RH_DICE_DFFR_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_DICE_DFFR_X1.sch`, symbol `RH_DICE_DFFR_X1.sym`, layout `RH_DICE_DFFR_X1.mag`
(a composite written by `layout/composite.py` from `layout/composites.yaml`), model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Rising-edge D flip-flop with asynchronous active-low reset, master and slave both DICE latches with reset;
drive 1. The master is an RH_DICE_DLATCHR_N_X1 (transparent while CLK = 0), the slave an RH_DICE_DLATCHR_P_X1
(transparent while CLK = 1), with an RH_TAP between them; RESET_B goes to both. RESET_B = 0 forces Q = 0 and
MQ = 0 whatever CLK and D (asynchronous, dominant), through each latch's access devices, so every storage node of
both rings is driven during reset (RH_DICE_DLATCHR_N_X1.md); releasing RESET_B does not clock. Master Q (MQ) feeds the slave's D; Q is the slave's Q.
While CLK = 0 the master follows D and the slave holds Q; on the rising edge the master closes on D and
the slave opens, so Q takes the value D had at the edge.

| CLK | D | RESET_B | Q |
|---|---|---|---|
| rising | 0 | 1 | 0 |
| rising | 1 | 1 | 1 |
| 0, 1, falling | x | 1 | Q (held) |
| x | x | 0 | 0 |

## Pins

| pin | direction | layer |
|---|---|---|
| CLK | input (clock) | li1 (the master's GATE_N pin; joined to the slave's GATE by met2) |
| D | input | li1 |
| RESET_B | input (asynchronous clear, active low) | li1 (the master's RESET_B; joined to the slave's by met2) |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| Q | output | li1 |

VPB is joined to VPWR and VNB to VGND inside the cell, by its own tap (see Layout).

## Size

77 sites x 0.48 um = 36.96 um wide, 3.33 um high; area 123.0768 um^2.

## Layout

Three instances abut left to right (`use ... ../ARLEQ_RH_SKY130A`, unchanged library cells):
master RH_DICE_DLATCHR_N_X1 (37 sites), RH_TAP (2 sites), slave RH_DICE_DLATCHR_P_X1 (38 sites).
The composite adds only the rails, the port labels and three met2 nets: CLK (master GATE_N to slave
GATE, y 1.295), RESET_B (both RESET_B pins, y 1.665) and MQ (master Q to slave D, y 0.925 with a stub), each reaching the instance pins through an mcon + via1 stack
on an li1-x / met1-y track crossing of the pin. Each access point is checked against the instanced
cell before writing (whole mcon cut on the pin, met1.2 and ct.2 to the cell's own met1 and mcon).

Why a composite with a tap inside: as RH_DICE_DFF_X1 (a flat DICE DFF did not route within the 28 um
between two taps at the library's stated 29 um tap pitch; layout/README.md). At 36.96 um the cell needs its own tap to keep every diffusion within 15 um of a tap (Magic LU.2/LU.3):
the master's diffusion reaches the inner tap or the row tap at its left, the slave's the inner tap or
the row tap at its right. In the abutment array (`layout/arrays.py`) the cell abuts its neighbours with
the master and the slave each counted as a run up to the next tap.

LVS: the inner tap shorts VPB/VPWR and VNB/VGND, so the cell is compared one level up, as a row places
it (`work/tools/lvs_wrap.py`: wrapper LVS_RH_DICE_DFFR_X1 with VPB on VPWR and VNB on VGND, in both
netlists); the extracted netlist is flat (Magic `flatten`, the instances' labels dropped).

## Devices

The instances' devices (see RH_DICE_DLATCHR_N_X1.md and RH_DICE_DLATCHR_P_X1.md): 58 in all, 28 in the
master (access gate NAND(CLK, RESET_B), two D NANDs, DB inverter, DICE ring X1..X4, four nfet access devices,
Q driver onto MQ) and 30 in the slave (plus its GATE inverter). RH_TAP has no devices.

## Hardening

Two DICE rings, master M1..M4 and slave S1..S4 (each named as in its latch: Xi has a pfet to VPWR gated
by X(i-1) and an nfet to VGND gated by X(i+1)). Sensitive pairs: (M1, M3), (M2, M4), (S1, S3), (S2, S4);
a single-node upset of any node is restored by its ring. A node of the master and a node of the slave
struck together cannot flip both rings: each ring needs both nodes of one of its own pairs.

Master-holding phase (CLK = 1, RESET_B = 1): the master ring holds, its access devices off; the slave is
transparent and driven from MQ. Slave-holding phase (CLK = 0): the slave ring holds; the master is
transparent and driven from D. During reset both latches' access devices are on and drive every node. No floating node in either phase (each latch's datasheet: a closed ring drives all four
of its nodes; an open latch's nodes are driven by its access devices and its ring).

The pair distances are each latch's own, since the latches are placed unchanged (measured below on the
composite, equal to the latches' figures; `sim/tools/test_dice_distance.py` checks that).

## Single event

**Stated single-node charge: 100 fC** (`seu/stated.yaml`): `make -C seu check` strikes every storage node,
both stored states and both phases, at tt and ss, on the extracted layout with this charge and fails on a flip; it also
strikes each sensitive pair with 500 fC and fails unless the cell flips. Measured by `make -C seu sweep`
(`reports/seu.md`; double-exponential strike, tau 10 / 150 ps, bisection to 0.1 fC over 0..500 fC):
lowest single-node critical charge 344.5 fC at ss (M1, state 0, master phase); >500 fC at tt on every node, state and phase; sensitive pairs (S2, S4), slave phase: 21.5 fC tt, 17.2 fC ss; the master pairs 21.8-22.3 fC tt, 17.5-17.7 fC ss. The kit's hd dlxtp_1 flips from one
node at 9.7 fC (tt) / 6.7 fC (ss). Strikes are read 2 ns after the strike (as RH_DICE_DFF_X1), RESET_B held high.

## Figures

<!-- begin: figures from sim/tools/hardened_report.py -->

Area 123.077 um^2 (77 sites) = 3.35x hs dfrtp_1 (36.763 um^2), 4.92x hd dfrtp_1.

| quantity | tt_025C_1v80 | ss_100C_1v60 | hs dfrtp_1 tt | hd dfrtp_1 tt | hd dfrtp_1 ss |
|---|---:|---:|---:|---:|---:|
| CLK->Q rise (ps) | 452.2 | 706.1 | 198.0 | 331.8 | 654.3 |
| CLK->Q fall (ps) | 476.7 | 764.9 | 199.7 | 367.6 | 747.8 |
| RESET_B->Q fall (ps) | 533.6 | 845.3 | 236.4 | 210.1 | 427.0 |
| Q rise transition (ps) | 95.0 | 147.5 | 44.7 | 64.0 | 108.7 |
| Q fall transition (ps) | 68.8 | 108.0 | 29.7 | 50.9 | 98.9 |
| setup (max rise/fall) (ps) | 520 | 824 | 137 | 115 | 274 |
| hold (max rise/fall) (ps) | -197 | -322 | -27 | -35 | -76 |
| CLK pin capacitance (fF) | 7.35 | 7.25 | 3.06 | 1.79 | 1.69 |
| E_int per Q transition (CLK->Q) (fJ) | 95.41 | 81.80 | 49.61 | 18.66 | 14.95 |
| leakage (mean of states) (nW) | 0.508 | 0.184 | 0.614 | 0.012 | 18.846 |
| VPWR energy per CLK cycle, Q unchanged (fJ) | 114.42 | 87.13 | | | |
| leakage, largest state (nW) | 0.647 | 0.201 | | | |

Setup/hold per D edge (ps), tt / ss: setup_rise 256 / 450, setup_fall 520 / 824, hold_rise -197 / -322, hold_fall -304 / -476. Setup is taken at <= 10 % CLK->Q pushout, hold at < 10 % VDD disturbance of Q; the edge is CLK rising.

Delays and transitions: `sim/RH_DICE_DFFR_X1/tran.spi` (the spec'd bench, figures also in Measured below);
setup/hold, pin capacitance (clock charge per edge / VDD, mean of both edges), energy
(supply energy of a clock cycle toggling Q, mean(rise, fall) - C_L VDD^2/2, C_L = 5 fF) and leakage (VDD x I(VPWR),
mean of the four (CLK, Q) states): `python3 sim/tools/seqchar.py`, same extracted
netlist and conditions. Kit figures: Liberty at 50 ps / 5 fF (hs has no ss Liberty in the platform).
Commands: see reports/hardened_cells.md.

Sensitive-pair distances measured on `RH_DICE_DFFR_X1.mag` by `python3 sim/tools/dice_distance.py` (nodes found from the topology; smallest distance between any diffusion rectangles of the two nodes):

| pair | any diffusion of the nodes | between | ring-device drains only | between |
|---|---:|---|---:|---|
| (M1,M3) | 0.630 um | ndiff x 8.995-9.285 / ndiff x 9.915-10.205 | 1.930 um | ndiff x 7.515 / pdiff x 7.515 (same column) |
| (M2,M4) | 0.630 um | ndiff x 11.395-11.685 / ndiff x 12.315-12.605 | 1.930 um | ndiff x 13.795 / pdiff x 13.795 (same column) |
| (S1,S3) | 0.630 um | ndiff x 28.195-28.485 / ndiff x 29.115-29.405 | 1.930 um | ndiff x 26.715 / pdiff x 26.715 (same column) |
| (S2,S4) | 0.630 um | ndiff x 30.595-30.885 / ndiff x 31.515-31.805 | 1.930 um | ndiff x 32.995 / pdiff x 32.995 (same column) |

<!-- end: figures from sim/tools/hardened_report.py -->

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_DICE_DFFR_X1/tran.spi`, measures `sim/RH_DICE_DFFR_X1/tran.meas`, spec `sim/RH_DICE_DFFR_X1/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay CLK to Q rising (50 %) (ps) | 452 | 706 | tt [362, 542] pass; ss [565, 847] pass |
| Delay CLK to Q falling (50 %) (ps) | 477 | 765 | tt [382, 572] pass; ss [612, 918] pass |
| Delay RESET_B to Q falling (50 %) (ps) | 534 | 845 | tt [427, 641] pass; ss [676, 1.01e+03] pass |
| Output rise transition (20-80 %) (ps) | 95 | 147 | tt [76, 114] pass; ss [118, 176] pass |
| Output fall transition (20-80 %) (ps) | 68.8 | 108 | tt [55, 82.6] pass; ss [86.4, 130] pass |

Functional: Q sampled 0.1 ns before the end of every vector (clock at mid-vector; transparency and hold) equals the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__dfrtp_1: 23 sites.
