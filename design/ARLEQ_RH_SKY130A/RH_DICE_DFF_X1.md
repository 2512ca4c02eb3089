# RH_DICE_DFF_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_DICE_DFF_X1.sch`, symbol `RH_DICE_DFF_X1.sym`, layout `RH_DICE_DFF_X1.mag`
(a composite written by `layout/composite.py` from `layout/composites.yaml`), model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Rising-edge D flip-flop, master and slave both DICE latches; drive 1. The master is an
RH_DICE_DLATCH_N_X1 (transparent while CLK = 0), the slave an RH_DICE_DLATCH_P_X1 (transparent while
CLK = 1), with an RH_TAP between them. Master Q (MQ) feeds the slave's D; Q is the slave's Q.
While CLK = 0 the master follows D and the slave holds Q; on the rising edge the master closes on D and
the slave opens, so Q takes the value D had at the edge.

| CLK | D | Q |
|---|---|---|
| rising | 0 | 0 |
| rising | 1 | 1 |
| 0, 1, falling | x | Q (held) |

## Pins

| pin | direction | layer |
|---|---|---|
| CLK | input (clock) | li1 (the master's GATE_N pin; joined to the slave's GATE by met2) |
| D | input | li1 |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| Q | output | li1 |

VPB is joined to VPWR and VNB to VGND inside the cell, by its own tap (see Layout).

## Size

66 sites x 0.48 um = 31.68 um wide, 3.33 um high; area 105.4944 um^2.

## Layout

Three instances abut left to right (`use ... ../ARLEQ_RH_SKY130A`, unchanged library cells):
master RH_DICE_DLATCH_N_X1 (34 sites), RH_TAP (2 sites), slave RH_DICE_DLATCH_P_X1 (30 sites).
The composite adds only the rails, the port labels and two met2 nets: CLK (master GATE_N to slave
GATE) and MQ (master Q to slave D), each reaching the instance pins through an mcon + via1 stack
on an li1-x / met1-y track crossing of the pin. Each access point is checked against the instanced
cell before writing (whole mcon cut on the pin, met1.2 and ct.2 to the cell's own met1 and mcon).

Why a composite with a tap inside: a flat DFF did not route within the 28 um that fits between two
taps at the library's stated 29 um tap pitch (about 25 island orders tried; layout/README.md). At
31.68 um the cell needs its own tap to keep every diffusion within 15 um of a tap (Magic LU.2/LU.3):
the master's diffusion reaches the inner tap or the row tap at its left, the slave's the inner tap or
the row tap at its right. In the abutment array (`layout/arrays.py`) the cell abuts its neighbours with
the master and the slave each counted as a run up to the next tap.

LVS: the inner tap shorts VPB/VPWR and VNB/VGND, so the cell is compared one level up, as a row places
it (`work/tools/lvs_wrap.py`: wrapper LVS_RH_DICE_DFF_X1 with VPB on VPWR and VNB on VGND, in both
netlists); the extracted netlist is flat (Magic `flatten`, the instances' labels dropped).

## Devices

The instances' devices (see RH_DICE_DLATCH_N_X1.md and RH_DICE_DLATCH_P_X1.md): 42 in all, 22 in the
master (its clock inverter G = !CLK, data inverters, DICE ring X1..X4, four nfet access devices, Q
driver onto MQ) and 20 in the slave. RH_TAP has no devices.

## Hardening

Two DICE rings, master M1..M4 and slave S1..S4 (each named as in its latch: Xi has a pfet to VPWR gated
by X(i-1) and an nfet to VGND gated by X(i+1)). Sensitive pairs: (M1, M3), (M2, M4), (S1, S3), (S2, S4);
a single-node upset of any node is restored by its ring. A node of the master and a node of the slave
struck together cannot flip both rings: each ring needs both nodes of one of its own pairs.

Master-holding phase (CLK = 1): the master ring holds, its access devices off; the slave is transparent
and driven from MQ. Slave-holding phase (CLK = 0): the slave ring holds; the master is transparent and
driven from D. No floating node in either phase (each latch's datasheet: a closed ring drives all four
of its nodes; an open latch's nodes are driven by its access devices and its ring).

The pair distances are each latch's own, since the latches are placed unchanged (measured below on the
composite, equal to the latches' figures; `sim/tools/test_dice_distance.py` checks that).

## Single event

**Stated single-node charge: 100 fC** (`seu/stated.yaml`): `make -C seu check` strikes every storage node,
both stored states and both phases, at tt and ss, on the extracted layout with this charge and fails on a flip; it also
strikes each sensitive pair with 500 fC and fails unless the cell flips. Measured by `make -C seu sweep`
(`reports/seu.md`; double-exponential strike, tau 10 / 150 ps, bisection to 0.1 fC over 0..500 fC):
lowest single-node critical charge >500 fC on every node, state and phase (master and slave holding) at tt and ss; sensitive pair (S2, S4), slave phase: 21.2 fC tt, 16.8 fC ss; the master pairs 21.7-22.3 fC tt, 17.3-17.6 fC ss. The kit's hd dlxtp_1 flips from one
node at 9.7 fC (tt) / 6.7 fC (ss). Strikes are read 2 ns after the strike (a master-phase strike reaches Q through the transparent slave; with 1 ns the read caught Q still returning).

## Figures

<!-- begin: figures from sim/tools/hardened_report.py -->

Area 105.494 um^2 (66 sites) = 3.88x hs dfxtp_1 (27.173 um^2), issue aim <= 1.6x hs dfxtp_1: not met, 5.27x hd dfxtp_1.

| quantity | tt_025C_1v80 | ss_100C_1v60 | hs dfxtp_1 tt | hd dfxtp_1 tt | hd dfxtp_1 ss |
|---|---:|---:|---:|---:|---:|
| CLK->Q rise (ps) | 260.2 | 416.1 | 191.7 | 316.2 | 639.6 |
| CLK->Q fall (ps) | 300.5 | 493.6 | 207.2 | 302.4 | 582.4 |
| Q rise transition (ps) | 92.5 | 140.4 | 47.0 | 61.3 | 100.9 |
| Q fall transition (ps) | 67.6 | 106.5 | 30.9 | 36.8 | 67.8 |
| setup (max rise/fall) (ps) | 660 | 928 | 113 | 112 | 266 |
| hold (max rise/fall) (ps) | -184 | -304 | 9 | -32 | -71 |
| CLK pin capacitance (fF) | 7.86 | 7.74 | 3.00 | 1.79 | 1.66 |
| E_int per Q transition (CLK->Q) (fJ) | 71.13 | 65.47 | 42.76 | 19.50 | 15.96 |
| leakage (mean of states) (nW) | 0.107 | 0.119 | 0.372 | 0.008 | 14.652 |
| VPWR energy per CLK cycle, Q unchanged (fJ) | 76.33 | 59.25 | | | |
| leakage, largest state (nW) | 0.112 | 0.124 | | | |

Setup/hold per D edge (ps), tt / ss: setup_rise 366 / 625, setup_fall 660 / 928, hold_rise -184 / -304, hold_fall -308 / -482. Setup is taken at <= 10 % CLK->Q pushout, hold at < 10 % VDD disturbance of Q; the edge is CLK rising.

Delays and transitions: `sim/RH_DICE_DFF_X1/tran.spi` (the spec'd bench, figures also in Measured below);
setup/hold, pin capacitance (clock charge per edge / VDD, mean of both edges), energy
(supply energy of a clock cycle toggling Q, mean(rise, fall) - C_L VDD^2/2, C_L = 5 fF) and leakage (VDD x I(VPWR),
mean of the four (CLK, Q) states): `python3 sim/tools/seqchar.py`, same extracted
netlist and conditions. Kit figures: Liberty at 50 ps / 5 fF (hs has no ss Liberty in the platform).
Commands: see reports/hardened_cells.md.

Sensitive-pair distances measured on `RH_DICE_DFF_X1.mag` by `python3 sim/tools/dice_distance.py` (nodes found from the topology; smallest distance between any diffusion rectangles of the two nodes):

| pair | any diffusion of the nodes | between | ring-device drains only | between |
|---|---:|---|---:|---|
| (M1,M3) | 0.630 um | ndiff x 7.555-7.845 / ndiff x 8.475-8.765 | 1.930 um | ndiff x 6.075 / pdiff x 6.075 (same column) |
| (M2,M4) | 0.630 um | ndiff x 9.955-10.245 / ndiff x 10.875-11.165 | 1.930 um | ndiff x 12.355 / pdiff x 12.355 (same column) |
| (S1,S3) | 0.630 um | ndiff x 22.915-23.205 / ndiff x 23.835-24.125 | 1.930 um | ndiff x 21.435 / pdiff x 21.435 (same column) |
| (S2,S4) | 0.630 um | ndiff x 25.315-25.605 / ndiff x 26.235-26.525 | 1.930 um | ndiff x 27.715 / pdiff x 27.715 (same column) |

<!-- end: figures from sim/tools/hardened_report.py -->

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_DICE_DFF_X1/tran.spi`, measures `sim/RH_DICE_DFF_X1/tran.meas`, spec `sim/RH_DICE_DFF_X1/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay CLK to Q rising (50 %) (ps) | 260 | 416 | tt [208, 312] pass; ss [333, 499] pass |
| Delay CLK to Q falling (50 %) (ps) | 301 | 494 | tt [241, 361] pass; ss [395, 593] pass |
| Output rise transition (20-80 %) (ps) | 92.5 | 140 | tt [74, 111] pass; ss [112, 168] pass |
| Output fall transition (20-80 %) (ps) | 67.6 | 107 | tt [54.1, 81.1] pass; ss [85.6, 128] pass |

Functional: Q sampled 0.1 ns before the end of every vector (clock at mid-vector; transparency and hold) equals the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__dfxtp_1: 17 sites.
