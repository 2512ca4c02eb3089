# RH_QUATRO_DLATCH_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_QUATRO_DLATCH_X1.sch`, symbol `RH_QUATRO_DLATCH_X1.sym`, layout `RH_QUATRO_DLATCH_X1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.
Built like RH_DICE_DLATCH_P_X1 (same data inverters, access devices, output driver and sizes); only the storage core differs.

## Function

Positive D latch, transparent while GATE = 1 (Q follows D), holding while GATE = 0; drive 1.

Storage is a Quatro cell (Jahinuzzaman, Rennie, Sachdev, IEEE TNS 2009, the "Quatro-10T" bit-cell without
its bit-line access devices) on four nodes A..D (nets NA..ND), drawn in the schematic as the paper draws it
(pull-up row P_A..P_D over pull-down row N_A..N_D):

| node | pfet to VPWR gated by | nfet to VGND gated by |
|---|---|---|
| A (NA) | D (ND) | B (NB) |
| B (NB) | C (NC) | A (NA) |
| C (NC) | B (NB) | D (ND) |
| D (ND) | A (NA) | C (NC) |

A and B gate each other's pull-down nfets, as do C and D; A and D gate each other's pull-up pfets, as do B
and C. Stable states A = C = a, B = D = !a; Q = !A through the output inverter. Unlike DICE (where each node's
pfet and nfet are gated by its two ring neighbours in the same sense), a single upset that takes A or B from 0
to 1 turns on the other's pull-down directly, so the cell is hardened but not immune (critical charges below).
Writes go through four nfet access devices (W 0.52) gated by GATE: A and C from DN = !D, B and D from DB = D
(buffered through DI); the nodes being pulled low win and the core pulls the others high. So Q = !A = !DN = D
when transparent.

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

26 sites x 0.48 um = 12.48 um wide, 3.33 um high; area 41.5584 um^2 (RH_DICE_DLATCH_P_X1: 30 sites, 47.952 um^2).

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MPDN | pfet_01v8_hvt | DN | D | VPWR | VPB | 0.64 | 0.15 |
| MNDN | nfet_01v8 | DN | D | VGND | VNB | 0.42 | 0.15 |
| MPDI | pfet_01v8_hvt | DI | D | VPWR | VPB | 0.64 | 0.15 |
| MNDI | nfet_01v8 | DI | D | VGND | VNB | 0.42 | 0.15 |
| MPDB | pfet_01v8_hvt | DB | DI | VPWR | VPB | 0.84 | 0.15 |
| MNDB | nfet_01v8 | DB | DI | VGND | VNB | 0.52 | 0.15 |
| MNAA | nfet_01v8 | NA | GATE | DN | VNB | 0.52 | 0.15 |
| MNAC | nfet_01v8 | NC | GATE | DN | VNB | 0.52 | 0.15 |
| MNAB | nfet_01v8 | NB | GATE | DB | VNB | 0.52 | 0.15 |
| MNAD | nfet_01v8 | ND | GATE | DB | VNB | 0.52 | 0.15 |
| MPA | pfet_01v8_hvt | NA | ND | VPWR | VPB | 0.42 | 0.15 |
| MNA | nfet_01v8 | NA | NB | VGND | VNB | 0.42 | 0.15 |
| MPB | pfet_01v8_hvt | NB | NC | VPWR | VPB | 0.42 | 0.15 |
| MNB | nfet_01v8 | NB | NA | VGND | VNB | 0.42 | 0.15 |
| MPC | pfet_01v8_hvt | NC | NB | VPWR | VPB | 0.42 | 0.15 |
| MNC | nfet_01v8 | NC | ND | VGND | VNB | 0.42 | 0.15 |
| MPD | pfet_01v8_hvt | ND | NA | VPWR | VPB | 0.42 | 0.15 |
| MND | nfet_01v8 | ND | NC | VGND | VNB | 0.42 | 0.15 |
| MPQO | pfet_01v8_hvt | Q | NA | VPWR | VPB | 0.84 | 0.15 |
| MNQO | nfet_01v8 | Q | NA | VGND | VNB | 0.52 | 0.15 |

One finger per device (nf=1, mult=1); 20 devices. Internal nets: NA..ND (Quatro storage), DN = !D,
DI = !D, DB = !DI.

## Hardening and layout

Layout (layout/cells.yaml, islands left to right, each an n row under a p row; `-[g]-` is a gate):

1. data inverters D -> DN and D -> DI sharing the rail diffusion (n 0.42 / p 0.64);
2. core half 1: nfets B -[A]- VGND -[B]- A, pfets D -[A]- VPWR -[B]- C (0.42 / 0.42);
3. access nfets A -[GATE]- DN -[GATE]- C (0.52, nfet only);
4. access nfets B -[GATE]- DB -[GATE]- D (0.52, nfet only);
5. core half 2: nfets D -[C]- VGND -[D]- C, pfets B -[C]- VPWR -[D]- A (0.42 / 0.42);
6. DB inverter DI -> DB and the Q driver A -> Q sharing the rail diffusion (0.52 / 0.84).

Each shared-gate column pairs the nfet of one node with the pfet of another (gate A: N_B and P_D; gate B: N_A
and P_C; gate C: N_D and P_B; gate D: N_C and P_A), so the core needs no split poly, as in the DICE cells. The
access islands stand without routing gaps beside each other (the DICE P latch keeps 0.48 um before each), which
with a 0-0.24 um gap at the ends gives 26 sites instead of 30.

No floating node in any phase: in the opaque phase (GATE = 0) the access devices are off and in either stable
state each node has its pfet or its nfet on (A = 1: P_A on, gated by D = 0; B = 0: N_B on, gated by A = 1;
C = 1: P_C on, gated by B = 0; D = 0: N_D on, gated by C = 1; the other state by symmetry); in the transparent
phase the access devices drive all four nodes as well. DN, DI, DB and Q are inverter outputs, driven at all times.

## Figures

Area 41.558 um^2 (26 sites) = 1.63x hs dlxtp_1 (25.574 um^2, 16 sites), 2.77x hd dlxtp_1 (15.014 um^2).

| quantity | tt_025C_1v80 | ss_100C_1v60 | hs dlxtp_1 tt | ours / hs (tt) | hd dlxtp_1 tt | ours / hd (tt) | hd dlxtp_1 ss | ours / hd (ss) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| D->Q rise (ps) | 320.3 | 525.8 | 238.7 | 1.34 | 337.1 | 0.95 | 681.5 | 0.77 |
| D->Q fall (ps) | 478.7 | 768.5 | 195.3 | 2.45 | 234.6 | 2.04 | 452.3 | 1.70 |
| GATE->Q rise (ps) | 280.1 | 449.6 | 200.1 | 1.40 | 319.7 | 0.88 | 652.1 | 0.69 |
| GATE->Q fall (ps) | 316.7 | 521.9 | 209.8 | 1.51 | 277.7 | 1.14 | 540.5 | 0.97 |
| Q rise transition (ps) | 94.7 | 145.4 | 46.6 | 2.03 | 61.6 | 1.54 | 101.5 | 1.43 |
| Q fall transition (ps) | 72.4 | 113.4 | 30.9 | 2.34 | 36.4 | 1.99 | 67.1 | 1.69 |
| setup (max rise/fall) (ps) | 355 | 527 | 177 | 2.00 | 195 | 1.82 | 431 | 1.22 |
| hold (max rise/fall) (ps) | -230 | -362 | 29 | - | -25 | - | -56 | - |
| GATE pin capacitance (fF) | 3.29 | 3.22 | 2.57 | 1.28 | 1.75 | 1.88 | 1.64 | 1.97 |
| E_int per Q transition (D->Q) (fJ) | 98.47 | 76.09 | 40.07 | 2.46 | 20.28 | 4.86 | 16.52 | 4.61 |
| leakage (mean of states) (nW) | 0.154 | 0.483 | 0.535 | 0.29 | 0.008 | 19.23 | 12.663 | 0.04 |
| VPWR energy per GATE cycle, Q unchanged (fJ) | -0.00 | -0.00 | | | | | | |
| leakage, largest state (nW) | 0.557 | 2.186 | | | | | | |

Setup/hold per D edge (ps), tt / ss: setup_rise 263 / 424, setup_fall 355 / 527, hold_rise -230 / -362, hold_fall -327 / -485.

Delays and transitions: `sim/RH_QUATRO_DLATCH_X1/tran.spi` (input slew 50 ps 20-80 %, Q load 5 fF; figures also in
Measured below). Setup/hold, GATE pin capacitance (clock charge per edge / VDD, mean of both edges), energy (supply
energy of a D->Q toggle, mean(rise, fall) - C_L VDD^2/2, C_L = 5 fF) and leakage (VDD x I(VPWR), mean of transparent
D = 0/1 and opaque Q = 0/1 states): `python3 sim/tools/seqchar.py RH_QUATRO_DLATCH_X1`, same extracted netlist and
conditions. Setup is taken at <= 10 % D->Q pushout, hold at < 10 % VDD disturbance of Q; the edge is GATE falling.
Kit figures: Liberty at 50 ps / 5 fF, as quoted in RH_DICE_DLATCH_P_X1.md (hs has no ss Liberty in the platform).

Commands (extracted netlist with parasitics, Magic `ext2spice cthresh 0`):

```
python3 layout/gen.py RH_QUATRO_DLATCH_X1 && python3 layout/arrays.py
cd work && make BUILD=../build/h_quatro drc lvs lpe CELL=RH_QUATRO_DLATCH_X1
cd sim && for k in tt ss; do ARLEQ_PEX_DIR=../build/h_quatro/pex python3 tools/run.py RH_QUATRO_DLATCH_X1 $k ../build/h_quatro/sim/RH_QUATRO_DLATCH_X1/$k; done
python3 tools/check.py ../build/h_quatro/sim RH_QUATRO_DLATCH_X1          # (or make -C sim CELLS=RH_QUATRO_DLATCH_X1 check)
ARLEQ_PEX_DIR=build/h_quatro/pex python3 sim/tools/seqchar.py -j 2 RH_QUATRO_DLATCH_X1
```

## Single event

Critical charge of a single-node strike (double exponential 10 ps / 150 ps, opaque phase, Q loaded 5 fF;
`seu/README.md`), extracted layout, nodes found by connectivity; state = stored Q:

| node | stored (Q = 0) | tt Q = 0 (fC) | tt Q = 1 (fC) | ss Q = 0 (fC) | ss Q = 1 (fC) |
|---|---|---:|---:|---:|---:|
| A (NA, drives Q) | 1 | 163.5 | 49.6 | 24.8 | 34.0 |
| B (NB) | 0 | 46.1 | >500 | 30.8 | >500 |
| C (NC) | 1 | >500 | >500 | >500 | >500 |
| D (ND) | 0 | >500 | >500 | >500 | >500 |

Minimum 46.1 fC at tt (B struck 0 -> 1), 24.8 fC at ss (A struck 1 -> 0); the kit's sky130_fd_sc_hd__dlxtp_1
flips at 9.7 / 6.7 fC (reports/seu.md), RH_DICE_DLATCH_P_X1 at > 500 fC on any single node. Both states are written
by the cell's own write path from the opposite state (tt, ss). Stated single-node charge: **20 fC**
(`seu/stated.yaml`, about 20 % below the ss minimum), proved at tt and ss on every node and state by
`make -C seu check`. Pairs are not swept (the issue asks only for the single-node critical charges).

```
SEU_NETDIR=build/h_quatro/pex SEU_OUT=build/h_quatro/seu python3 seu/seu.py sweep --cells RH_QUATRO_DLATCH_X1 --corners tt ss -j 1 --report build/h_quatro/seu/seu.md
SEU_NETDIR=build/h_quatro/pex SEU_OUT=build/h_quatro/seu python3 seu/seu.py check --cells RH_QUATRO_DLATCH_X1 -j 2
```

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_QUATRO_DLATCH_X1/tran.spi`, measures `sim/RH_QUATRO_DLATCH_X1/tran.meas`, spec `sim/RH_QUATRO_DLATCH_X1/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay D to Q rising (50 %) (ps) | 320 | 526 | tt [256, 384] pass; ss [421, 631] pass |
| Delay D to Q falling (50 %) (ps) | 479 | 768 | tt [383, 575] pass; ss [614, 922] pass |
| Delay GATE to Q rising (50 %) (ps) | 280 | 450 | tt [224, 336] pass; ss [360, 540] pass |
| Delay GATE to Q falling (50 %) (ps) | 317 | 522 | tt [254, 380] pass; ss [418, 626] pass |
| Output rise transition (20-80 %) (ps) | 94.7 | 145 | tt [75.8, 114] pass; ss [116, 174] pass |
| Output fall transition (20-80 %) (ps) | 72.4 | 113 | tt [57.9, 86.9] pass; ss [90.4, 136] pass |

Functional: Q sampled 0.1 ns before the end of every vector (clock at mid-vector; transparency and hold) equals the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__dlxtp_1: 16 sites.
