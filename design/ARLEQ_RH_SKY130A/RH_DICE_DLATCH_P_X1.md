# RH_DICE_DLATCH_P_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_DICE_DLATCH_P_X1.sch`, symbol `RH_DICE_DLATCH_P_X1.sym`, layout `RH_DICE_DLATCH_P_X1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.
Netlist: /work/spec/hardened_netlists.md revision 2 (the DB inverter is drawn at the Q driver's 0.52/0.84, as it shares that island).

## Function

Positive D latch, transparent while GATE = 1 (Q follows D), holding while GATE = 0; drive 1.

Storage is a DICE cell (Calin 1996) on four nodes X1..X4: node Xi has a pfet to VPWR gated by X(i-1) and an
nfet to VGND gated by X(i+1). Stable states X1 = X3 = a, X2 = X4 = !a; Q = !X1 through the output inverter.
Writes go through four nfet access devices (W 0.52) gated by GATE: X1 and X3 from DN = !D, X2 and X4 from
DB = D (buffered through DI); the nodes being pulled low win and the ring pulls the others high.
So Q = !X1 = !DN = D when transparent.

| GATE | D | Q |
|---|---|---|
| 1 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | x | Q (held) |

## Pins

| pin | direction | layer |
|---|---|---|
| D | input | li1 |
| GATE | input (clock) | li1 |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| Q | output | li1 |

## Size

30 sites x 0.48 um = 14.40 um wide, 3.33 um high; area 47.9520 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MPDN | pfet_01v8_hvt | DN | D | VPWR | VPB | 0.64 | 0.15 |
| MNDN | nfet_01v8 | DN | D | VGND | VNB | 0.42 | 0.15 |
| MPDI | pfet_01v8_hvt | DI | D | VPWR | VPB | 0.64 | 0.15 |
| MNDI | nfet_01v8 | DI | D | VGND | VNB | 0.42 | 0.15 |
| MPDB | pfet_01v8_hvt | DB | DI | VPWR | VPB | 0.84 | 0.15 |
| MNDB | nfet_01v8 | DB | DI | VGND | VNB | 0.52 | 0.15 |
| MNAX1 | nfet_01v8 | X1 | GATE | DN | VNB | 0.52 | 0.15 |
| MNAX3 | nfet_01v8 | X3 | GATE | DN | VNB | 0.52 | 0.15 |
| MNAX2 | nfet_01v8 | X2 | GATE | DB | VNB | 0.52 | 0.15 |
| MNAX4 | nfet_01v8 | X4 | GATE | DB | VNB | 0.52 | 0.15 |
| MPX1 | pfet_01v8_hvt | X1 | X4 | VPWR | VPB | 0.42 | 0.15 |
| MNX1 | nfet_01v8 | X1 | X2 | VGND | VNB | 0.42 | 0.15 |
| MPX2 | pfet_01v8_hvt | X2 | X1 | VPWR | VPB | 0.42 | 0.15 |
| MNX2 | nfet_01v8 | X2 | X3 | VGND | VNB | 0.42 | 0.15 |
| MPX3 | pfet_01v8_hvt | X3 | X2 | VPWR | VPB | 0.42 | 0.15 |
| MNX3 | nfet_01v8 | X3 | X4 | VGND | VNB | 0.42 | 0.15 |
| MPX4 | pfet_01v8_hvt | X4 | X3 | VPWR | VPB | 0.42 | 0.15 |
| MNX4 | nfet_01v8 | X4 | X1 | VGND | VNB | 0.42 | 0.15 |
| MPQO | pfet_01v8_hvt | Q | X1 | VPWR | VPB | 0.84 | 0.15 |
| MNQO | nfet_01v8 | Q | X1 | VGND | VNB | 0.52 | 0.15 |

One finger per device (nf=1, mult=1); 20 devices. Internal nets: X1..X4 (DICE storage), DN = !D,
DI = !D, DB = !DI.

## Hardening

Sensitive pairs: (X1, X3) and (X2, X4); a joint upset of both nodes of one pair flips the cell, a single node
upset is restored by the ring. Layout (layout/cells.yaml, islands left to right, each an n row under a p row;
`-[g]-` is a gate):

1. data inverters D -> DN and D -> DI sharing the rail diffusion (n 0.42 / p 0.64);
2. ring half A: nfets X4 -[X1]- VGND -[X2]- X1, pfets X2 -[X1]- VPWR -[X2]- X3 (0.42 / 0.42);
3. access nfets X1 -[GATE]- DN -[GATE]- X3 (0.52, nfet only);
4. access nfets X2 -[GATE]- DB -[GATE]- X4 (0.52, nfet only);
5. ring half B: nfets X2 -[X3]- VGND -[X4]- X3, pfets X4 -[X3]- VPWR -[X4]- X1 (0.42 / 0.42);
6. DB inverter DI -> DB and the Q driver X1 -> Q sharing the rail diffusion (0.52 / 0.84).

The smallest distance between the diffusions of a pair is set by the access islands: the two access nfets of a
pair share their rail diffusion (DN or DB), so X1 and X3 (and X2 and X4) drains sit two gates and one contacted
diffusion apart. In the ring islands each pair meets only across the n/p gap, in the same column (X1 n-drain under
the X3 p-drain in ring half A, X2 n-drain under the X4 p-drain in ring half B), and the two ring halves are
separated by the access islands. Interleaving the access devices (one island X1/X2, one X3/X4, or the pair's
access devices in different islands) would move the access figure to at least the island gap; it is not done in
this layout. Figures below (measured from the .mag geometry, not stated from the description).

No floating node in any phase: in the opaque phase (GATE = 0) the access devices are off and the DICE ring
drives all four storage nodes (in either stable state each Xi has its pfet or its nfet on); in the transparent
phase the access devices are on and the nodes are driven from DN/DB as well as by the ring. DN, DI, DB and Q
are inverter outputs, driven at all times.

## Single event

**Stated single-node charge: 100 fC** (`seu/stated.yaml`): `make -C seu check` strikes every storage node,
both stored states, at tt and ss, on the extracted layout with this charge and fails on a flip; it also
strikes each sensitive pair with 500 fC and fails unless the cell flips. Measured by `make -C seu sweep`
(`reports/seu.md`; double-exponential strike, tau 10 / 150 ps, bisection to 0.1 fC over 0..500 fC):
lowest single-node critical charge X1, state 0, opaque: 132.7 fC at ss; >500 fC at tt; sensitive pair (X2, X4): 21.1 fC tt, 16.8 fC ss (the lowest sensitive pair). The kit's hd dlxtp_1 flips from one
node at 9.7 fC (tt) / 6.7 fC (ss).

## Figures

<!-- begin: figures from sim/tools/hardened_report.py -->

Area 47.952 um^2 (30 sites) = 1.87x hs dlxtp_1 (25.574 um^2), issue aim <= 1.5x hs dlxtp_1: not met, 3.19x hd dlxtp_1.

| quantity | tt_025C_1v80 | ss_100C_1v60 | hs dlxtp_1 tt | hd dlxtp_1 tt | hd dlxtp_1 ss |
|---|---:|---:|---:|---:|---:|
| D->Q rise (ps) | 310.8 | 511.4 | 238.7 | 337.1 | 681.5 |
| D->Q fall (ps) | 487.7 | 777.5 | 195.3 | 234.6 | 452.3 |
| GATE->Q rise (ps) | 261.1 | 417.2 | 200.1 | 319.7 | 652.1 |
| GATE->Q fall (ps) | 300.2 | 493.4 | 209.8 | 277.7 | 540.5 |
| Q rise transition (ps) | 94.0 | 142.6 | 46.6 | 61.6 | 101.5 |
| Q fall transition (ps) | 67.5 | 106.3 | 30.9 | 36.4 | 67.1 |
| setup (max rise/fall) (ps) | 382 | 576 | 177 | 195 | 431 |
| hold (max rise/fall) (ps) | -223 | -351 | 29 | -25 | -56 |
| GATE pin capacitance (fF) | 3.12 | 3.05 | 2.57 | 1.75 | 1.64 |
| E_int per Q transition (D->Q) (fJ) | 100.85 | 78.20 | 40.07 | 20.28 | 16.52 |
| leakage (mean of states) (nW) | 0.188 | 0.129 | 0.535 | 0.008 | 12.663 |
| VPWR energy per GATE cycle, Q unchanged (fJ) | -0.00 | -0.00 | | | |
| leakage, largest state (nW) | 0.729 | 0.412 | | | |

Setup/hold per D edge (ps), tt / ss: setup_rise 256 / 413, setup_fall 382 / 576, hold_rise -223 / -351, hold_fall -352 / -521. Setup is taken at <= 10 % D->Q pushout, hold at < 10 % VDD disturbance of Q; the edge is GATE falling (the latch closing).

Delays and transitions: `sim/RH_DICE_DLATCH_P_X1/tran.spi` (the spec'd bench, figures also in Measured below);
setup/hold, pin capacitance (clock charge per edge / VDD, mean of both edges), energy
(supply energy of a D->Q toggle, mean(rise, fall) - C_L VDD^2/2, C_L = 5 fF) and leakage (VDD x I(VPWR),
mean of transparent D=0/1 and opaque Q=0/1 states): `python3 sim/tools/seqchar.py`, same extracted
netlist and conditions. Kit figures: Liberty at 50 ps / 5 fF (hs has no ss Liberty in the platform).
Commands: see reports/hardened_cells.md.

Sensitive-pair distances measured on `RH_DICE_DLATCH_P_X1.mag` by `python3 sim/tools/dice_distance.py` (nodes found from the topology; smallest distance between any diffusion rectangles of the two nodes):

| pair | any diffusion of the nodes | between | ring-device drains only | between |
|---|---:|---|---:|---|
| (X1,X3) | 0.630 um | ndiff x 5.635-5.925 / ndiff x 6.555-6.845 | 1.930 um | ndiff x 4.155 / pdiff x 4.155 (same column) |
| (X2,X4) | 0.630 um | ndiff x 8.035-8.325 / ndiff x 8.955-9.245 | 1.930 um | ndiff x 10.435 / pdiff x 10.435 (same column) |

<!-- end: figures from sim/tools/hardened_report.py -->

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_DICE_DLATCH_P_X1/tran.spi`, measures `sim/RH_DICE_DLATCH_P_X1/tran.meas`, spec `sim/RH_DICE_DLATCH_P_X1/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay D to Q rising (50 %) (ps) | 311 | 511 | tt [249, 373] pass; ss [409, 613] pass |
| Delay D to Q falling (50 %) (ps) | 488 | 777 | tt [390, 586] pass; ss [622, 932] pass |
| Delay GATE to Q rising (50 %) (ps) | 261 | 417 | tt [209, 313] pass; ss [334, 500] pass |
| Delay GATE to Q falling (50 %) (ps) | 300 | 493 | tt [240, 360] pass; ss [394, 592] pass |
| Output rise transition (20-80 %) (ps) | 94 | 143 | tt [75.2, 113] pass; ss [114, 172] pass |
| Output fall transition (20-80 %) (ps) | 67.5 | 106 | tt [54, 81] pass; ss [84.8, 127] pass |

Functional: Q sampled 0.1 ns before the end of every vector (clock at mid-vector; transparency and hold) equals the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__dlxtp_1: 16 sites.
