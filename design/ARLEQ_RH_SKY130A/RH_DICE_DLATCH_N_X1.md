# RH_DICE_DLATCH_N_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_DICE_DLATCH_N_X1.sch`, symbol `RH_DICE_DLATCH_N_X1.sym`, layout `RH_DICE_DLATCH_N_X1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.
Netlist: /work/spec/hardened_netlists.md revision 2 (the DB inverter is drawn at the Q driver's 0.52/0.84, as it shares that island).

## Function

D latch with active-low enable, transparent while GATE_N = 0 (Q follows D), holding while GATE_N = 1; drive 1. A clock inverter makes G = !GATE_N, which gates the four access devices.

Storage is a DICE cell (Calin 1996) on four nodes X1..X4: node Xi has a pfet to VPWR gated by X(i-1) and an
nfet to VGND gated by X(i+1). Stable states X1 = X3 = a, X2 = X4 = !a; Q = !X1 through the output inverter.
Writes go through four nfet access devices (W 0.52) gated by G: X1 and X3 from DN = !D, X2 and X4 from
DB = D (buffered through DI); the nodes being pulled low win and the ring pulls the others high.
So Q = !X1 = !DN = D when transparent.

| GATE_N | D | Q |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | x | Q (held) |

## Pins

| pin | direction | layer |
|---|---|---|
| D | input | li1 |
| GATE_N | input (clock) | li1 |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| Q | output | li1 |

## Size

34 sites x 0.48 um = 16.32 um wide, 3.33 um high; area 54.3456 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MPG | pfet_01v8_hvt | G | GATE_N | VPWR | VPB | 0.64 | 0.15 |
| MNG | nfet_01v8 | G | GATE_N | VGND | VNB | 0.42 | 0.15 |
| MPDN | pfet_01v8_hvt | DN | D | VPWR | VPB | 0.64 | 0.15 |
| MNDN | nfet_01v8 | DN | D | VGND | VNB | 0.42 | 0.15 |
| MPDI | pfet_01v8_hvt | DI | D | VPWR | VPB | 0.64 | 0.15 |
| MNDI | nfet_01v8 | DI | D | VGND | VNB | 0.42 | 0.15 |
| MPDB | pfet_01v8_hvt | DB | DI | VPWR | VPB | 0.84 | 0.15 |
| MNDB | nfet_01v8 | DB | DI | VGND | VNB | 0.52 | 0.15 |
| MNAX1 | nfet_01v8 | X1 | G | DN | VNB | 0.52 | 0.15 |
| MNAX3 | nfet_01v8 | X3 | G | DN | VNB | 0.52 | 0.15 |
| MNAX2 | nfet_01v8 | X2 | G | DB | VNB | 0.52 | 0.15 |
| MNAX4 | nfet_01v8 | X4 | G | DB | VNB | 0.52 | 0.15 |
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

One finger per device (nf=1, mult=1); 22 devices. Internal nets: X1..X4 (DICE storage), DN = !D,
DI = !D, DB = !DI, G = !GATE_N.

## Hardening

Sensitive pairs: (X1, X3) and (X2, X4); a joint upset of both nodes of one pair flips the cell, a single node
upset is restored by the ring. Layout (layout/cells.yaml, islands left to right, each an n row under a p row;
`-[g]-` is a gate):

1. clock inverter GATE_N -> G (n 0.42 / p 0.64);
2. data inverters D -> DN and D -> DI sharing the rail diffusion (n 0.42 / p 0.64);
3. ring half A: nfets X4 -[X1]- VGND -[X2]- X1, pfets X2 -[X1]- VPWR -[X2]- X3 (0.42 / 0.42);
4. access nfets X1 -[G]- DN -[G]- X3 (0.52, nfet only);
5. access nfets X2 -[G]- DB -[G]- X4 (0.52, nfet only);
6. ring half B: nfets X2 -[X3]- VGND -[X4]- X3, pfets X4 -[X3]- VPWR -[X4]- X1 (0.42 / 0.42);
7. DB inverter DI -> DB and the Q driver X1 -> Q sharing the rail diffusion (0.52 / 0.84).

The smallest distance between the diffusions of a pair is set by the access islands: the two access nfets of a
pair share their rail diffusion (DN or DB), so X1 and X3 (and X2 and X4) drains sit two gates and one contacted
diffusion apart. In the ring islands each pair meets only across the n/p gap, in the same column (X1 n-drain under
the X3 p-drain in ring half A, X2 n-drain under the X4 p-drain in ring half B), and the two ring halves are
separated by the access islands. Interleaving the access devices (one island X1/X2, one X3/X4, or the pair's
access devices in different islands) would move the access figure to at least the island gap; it is not done in
this layout. Figures below (measured from the .mag geometry, not stated from the description).

No floating node in any phase: in the opaque phase (GATE_N = 1 (G = 0)) the access devices are off and the DICE ring
drives all four storage nodes (in either stable state each Xi has its pfet or its nfet on); in the transparent
phase the access devices are on and the nodes are driven from DN/DB as well as by the ring. DN, DI, DB, G and Q
are inverter outputs, driven at all times.

## Single event

**Stated single-node charge: 100 fC** (`seu/stated.yaml`): `make -C seu check` strikes every storage node,
both stored states, at tt and ss, on the extracted layout with this charge and fails on a flip; it also
strikes each sensitive pair with 500 fC and fails unless the cell flips. Measured by `make -C seu sweep`
(`reports/seu.md`; double-exponential strike, tau 10 / 150 ps, bisection to 0.1 fC over 0..500 fC):
lowest single-node critical charge X1, state 0, opaque: 123.5 fC at ss; >500 fC at tt; sensitive pair (X2, X4): 21.5 fC tt, 17.2 fC ss (the lowest sensitive pair). The kit's hd dlxtp_1 flips from one
node at 9.7 fC (tt) / 6.7 fC (ss).

## Figures

<!-- begin: figures from sim/tools/hardened_report.py -->

Area 54.346 um^2 (34 sites) = 2.43x hs dlxtn_1 (22.378 um^2), 2.12x hs dlxtp_1, issue aim <= 1.5x hs dlxtp_1: not met, 3.62x hd dlxtn_1.

| quantity | tt_025C_1v80 | ss_100C_1v60 | hs dlxtn_1 tt | hd dlxtn_1 tt | hd dlxtn_1 ss |
|---|---:|---:|---:|---:|---:|
| D->Q rise (ps) | 318.0 | 520.7 | 219.0 | 339.2 | 686.2 |
| D->Q fall (ps) | 500.3 | 799.0 | 182.2 | 237.1 | 457.6 |
| GATE_N->Q rise (ps) | 385.3 | 599.3 | 249.5 | 404.7 | 812.1 |
| GATE_N->Q fall (ps) | 434.0 | 690.1 | 191.2 | 262.7 | 508.9 |
| Q rise transition (ps) | 94.5 | 144.3 | 42.9 | 60.9 | 100.5 |
| Q fall transition (ps) | 68.7 | 107.8 | 29.4 | 36.8 | 67.8 |
| setup (max rise/fall) (ps) | 337 | 517 | 143 | 157 | 359 |
| hold (max rise/fall) (ps) | -170 | -282 | -25 | -106 | -212 |
| GATE_N pin capacitance (fF) | 1.92 | 1.87 | 2.64 | 1.75 | 1.63 |
| E_int per Q transition (D->Q) (fJ) | 103.23 | 79.81 | 35.45 | 20.54 | 16.80 |
| leakage (mean of states) (nW) | 0.120 | 0.251 | 0.444 | 0.008 | 12.810 |
| VPWR energy per GATE_N cycle, Q unchanged (fJ) | 18.42 | 14.70 | | | |
| leakage, largest state (nW) | 0.374 | 1.02 | | | |

Setup/hold per D edge (ps), tt / ss: setup_rise 203 / 340, setup_fall 337 / 517, hold_rise -170 / -282, hold_fall -304 / -461. Setup is taken at <= 10 % D->Q pushout, hold at < 10 % VDD disturbance of Q; the edge is GATE_N rising (the latch closing).

Delays and transitions: `sim/RH_DICE_DLATCH_N_X1/tran.spi` (the spec'd bench, figures also in Measured below);
setup/hold, pin capacitance (clock charge per edge / VDD, mean of both edges), energy
(supply energy of a D->Q toggle, mean(rise, fall) - C_L VDD^2/2, C_L = 5 fF) and leakage (VDD x I(VPWR),
mean of transparent D=0/1 and opaque Q=0/1 states): `python3 sim/tools/seqchar.py`, same extracted
netlist and conditions. Kit figures: Liberty at 50 ps / 5 fF (hs has no ss Liberty in the platform).
Commands: see reports/hardened_cells.md.

Sensitive-pair distances measured on `RH_DICE_DLATCH_N_X1.mag` by `python3 sim/tools/dice_distance.py` (nodes found from the topology; smallest distance between any diffusion rectangles of the two nodes):

| pair | any diffusion of the nodes | between | ring-device drains only | between |
|---|---:|---|---:|---|
| (X1,X3) | 0.630 um | ndiff x 7.555-7.845 / ndiff x 8.475-8.765 | 1.930 um | ndiff x 6.075 / pdiff x 6.075 (same column) |
| (X2,X4) | 0.630 um | ndiff x 9.955-10.245 / ndiff x 10.875-11.165 | 1.930 um | ndiff x 12.355 / pdiff x 12.355 (same column) |

<!-- end: figures from sim/tools/hardened_report.py -->

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_DICE_DLATCH_N_X1/tran.spi`, measures `sim/RH_DICE_DLATCH_N_X1/tran.meas`, spec `sim/RH_DICE_DLATCH_N_X1/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay D to Q rising (50 %) (ps) | 318 | 521 | tt [254, 382] pass; ss [417, 625] pass |
| Delay D to Q falling (50 %) (ps) | 500 | 799 | tt [400, 600] pass; ss [639, 959] pass |
| Delay GATE_N to Q rising (50 %) (ps) | 385 | 599 | tt [308, 462] pass; ss [479, 719] pass |
| Delay GATE_N to Q falling (50 %) (ps) | 434 | 690 | tt [347, 521] pass; ss [552, 828] pass |
| Output rise transition (20-80 %) (ps) | 94.5 | 144 | tt [75.6, 113] pass; ss [115, 173] pass |
| Output fall transition (20-80 %) (ps) | 68.7 | 108 | tt [55, 82.4] pass; ss [86.4, 130] pass |

Functional: Q sampled 0.1 ns before the end of every vector (clock at mid-vector; transparency and hold) equals the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__dlxtn_1: 14 sites.
