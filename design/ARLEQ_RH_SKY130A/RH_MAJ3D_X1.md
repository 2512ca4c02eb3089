# RH_MAJ3D_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_MAJ3D_X1.sch`, symbol `RH_MAJ3D_X1.sym`, layout `RH_MAJ3D_X1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

3-input majority voter with a disagreement flag, drive 1:
X = (A & B) | (A & C) | (B & C); DIS = !((A & B & C) | (!A & !B & !C)), i.e. DIS = 1 when the three inputs are not all equal.

- X: the mirror gate MN = !(A.B + C.(A + B)) and one output inverter, exactly as RH_MAJ3_X1 (same devices and sizes).
- DIS: all inputs equal means A.B.C or !A.!B.!C. With N = NOR3(A, B, C) (= !A.!B.!C), DIS = !(A.B.C + N) is one
  AOI31 gate, so DIS costs a NOR3 (6 devices) plus an AOI31 (8 devices) and no inverter. MN was considered as an input
  (MN = !X), but every DIS function of (A, B, C, MN, X) still needs the all-zero term, which a static CMOS network only
  gets from the inputs' complements or from N; the NOR3 + AOI31 form is the smallest found. In the layout the two gates
  are one diffusion island: the NOR3 pfets (series) and AOI31 nfets (series) share the A, B, C gate columns with the
  NOR3 nfets (parallel) and AOI31 pfets (parallel), an Euler path of both networks (gate order N C B A A B C).
- DIS has two stages from the inputs only on its falling edge from all-zero (N must rise first); it is not on X's path,
  so X keeps RH_MAJ3_X1's timing.

## Truth table

| A | B | C | X | DIS |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 1 | 0 |

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 (the router joins its gates on met1) |
| B | input | li1 (met1 between its gates) |
| C | input | li1 (met1 between its gates) |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| X | output | li1 |
| DIS | output | li1 |

## Size

18 sites x 0.48 um = 8.64 um wide, 3.33 um high; area 28.7712 um^2 (RH_MAJ3_X1: 9 sites; sky130_fd_sc_hs__maj3_1: 8 sites,
12.787 um^2). Islands left to right: the inverter (X), the mirror gate, the NOR3/AOI31 island. The input nets span the
whole cell and run on met1 (layout/cells.yaml `step_cost`), since an li1 wire through the poly-contact band would cut
off the gates beneath it; a 17-site variant (no column alignment of the mirror gate) did not route.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | XN | A | VGND | VNB | 0.42 | 0.15 |
| MN2 | nfet_01v8 | MN | B | XN | VNB | 0.42 | 0.15 |
| MN3 | nfet_01v8 | Z | C | VGND | VNB | 0.42 | 0.15 |
| MN4 | nfet_01v8 | MN | A | Z | VNB | 0.42 | 0.15 |
| MN5 | nfet_01v8 | MN | B | Z | VNB | 0.42 | 0.15 |
| MP1 | pfet_01v8_hvt | XP | A | VPWR | VPB | 0.64 | 0.15 |
| MP2 | pfet_01v8_hvt | MN | B | XP | VPB | 0.64 | 0.15 |
| MP3 | pfet_01v8_hvt | ZP | C | VPWR | VPB | 0.64 | 0.15 |
| MP4 | pfet_01v8_hvt | MN | A | ZP | VPB | 0.64 | 0.15 |
| MP5 | pfet_01v8_hvt | MN | B | ZP | VPB | 0.64 | 0.15 |
| MN6 | nfet_01v8 | X | MN | VGND | VNB | 0.52 | 0.15 |
| MP6 | pfet_01v8_hvt | X | MN | VPWR | VPB | 0.84 | 0.15 |
| MN7 | nfet_01v8 | N | A | VGND | VNB | 0.42 | 0.15 |
| MN8 | nfet_01v8 | N | B | VGND | VNB | 0.42 | 0.15 |
| MN9 | nfet_01v8 | N | C | VGND | VNB | 0.42 | 0.15 |
| MP7 | pfet_01v8_hvt | P1 | A | VPWR | VPB | 0.64 | 0.15 |
| MP8 | pfet_01v8_hvt | P2 | B | P1 | VPB | 0.64 | 0.15 |
| MP9 | pfet_01v8_hvt | N | C | P2 | VPB | 0.64 | 0.15 |
| MN10 | nfet_01v8 | D1 | A | VGND | VNB | 0.42 | 0.15 |
| MN11 | nfet_01v8 | D2 | B | D1 | VNB | 0.42 | 0.15 |
| MN12 | nfet_01v8 | DIS | C | D2 | VNB | 0.42 | 0.15 |
| MN13 | nfet_01v8 | DIS | N | VGND | VNB | 0.42 | 0.15 |
| MP10 | pfet_01v8_hvt | M | A | VPWR | VPB | 0.64 | 0.15 |
| MP11 | pfet_01v8_hvt | M | B | VPWR | VPB | 0.64 | 0.15 |
| MP12 | pfet_01v8_hvt | M | C | VPWR | VPB | 0.64 | 0.15 |
| MP13 | pfet_01v8_hvt | DIS | N | M | VPB | 0.64 | 0.15 |

One finger per device (nf=1, mult=1); 26 devices. Internal nets: MN (mirror-gate output), XN/XP, Z/ZP (as RH_MAJ3_X1),
N (NOR3 output), P1/P2 (NOR3 pfet stack), D1/D2 (AOI31 nfet stack), M (AOI31 pfet common node). P1, P2, D1, D2 are
uncontacted diffusion between stacked gates.

## Sign-off

| gate | result | command |
|---|---|---|
| Magic drc(full), cell between two RH_TAP | 0 errors | `cd work && make BUILD=../build/h_maj3d drc CELL=RH_MAJ3D_X1` |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 items | same |
| netgen LVS vs xschem | Circuits match uniquely, no property errors | `cd work && make BUILD=../build/h_maj3d lvs CELL=RH_MAJ3D_X1` |
| layout generator | `python3 layout/gen.py RH_MAJ3D_X1` (about 1 min) | |

## Liberty

`lib/ARLEQ_RH_SKY130A__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib` (char/, extracted netlist): X is tabled on the
x1 load range (to 150 fF, `max_capacitance 0.15`); DIS, a half-drive output (two 0.64 um hvt pfets in series on its
rise: 20-80 % rise 3.7 ns at tt and 5.4 ns at ss into 150 fF), on class `xh` to 40 fF (`max_capacitance 0.04`,
where its ss rise reaches the 1.5 ns input-transition limit). tt, 50 ps / 5 fF: A->DIS 210 / 344 ps (rise / fall,
when !B&!C, the slowest arc), A->X 202 / 325 ps (`reports/liberty.md`).

## Single event

Critical charge of a strike on the output (double exponential 10 ps / 150 ps, out of a node at 1 to VNB, into a
node at 0 from VPB; `seu/README.md`), extracted layout (`build/pex/RH_MAJ3D_X1.spice`), 5 fF on X and on DIS: the smallest
charge that takes the struck output through VDD/2 at any time in the 1 ns after the strike (a glitch counts).
Both outputs, each at every level it is
driven to: inputs all equal (A = B = C = v: X = v, DIS = 0) and split (A = B = v, C = !v: X = v, DIS = 1):

| output | driven level | inputs | tt (fC) | ss (fC) |
|---|---|---|---:|---:|
| X | 0 | 000 / 001 | 51.1 / 51.5 | 32.8 / 33.0 |
| X | 1 | 111 / 110 | 28.2 / 28.4 | 20.8 / 20.9 |
| DIS | 0 | 000 | 45.9 | 28.7 |
| DIS | 0 | 111 | 25.6 | 16.5 |
| DIS | 1 | 001 | 20.6 | 15.2 |
| DIS | 1 | 110 | 17.9 | 13.5 |

X as RH_MAJ3_X1 (28.0 / 20.5 fC). DIS is the weaker output (0.64 / 0.42 um devices, no output inverter): at 1 it
is held by one pfet of the AOI31's parallel network in series with the N pfet, at 0 from 111 by the three-nfet
stack. **Stated: 17 fC on X, 11 fC on DIS** (`seu/stated.yaml`, 18 % below the ss minima 20.8 and 13.5 fC);
`make -C seu check` strikes both outputs at every driven level above, at tt and ss, and fails on an excursion
through VDD/2 (a check at 15 fC on DIS fails on DIS at 1, inputs 110, ss, as it should).

```
python3 seu/seu.py sweep --cells RH_MAJ3_X1 RH_MAJ3_X2 RH_MAJ3D_X1 -j 2   # critical charges (reports/seu.md)
make -C seu check JOBS=2                                                  # stated figure, tt and ss (CI)
```

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_MAJ3D_X1/tran.spi`, measures `sim/RH_MAJ3D_X1/tran.meas`, spec `sim/RH_MAJ3D_X1/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output X rising (50 %) (ps) | 202 | 337 | tt [162, 242] pass; ss [270, 404] pass |
| Delay A to output X falling (50 %) (ps) | 325 | 505 | tt [260, 390] pass; ss [404, 606] pass |
| Output X rise transition (20-80 %) (ps) | 88.7 | 130 | tt [71, 106] pass; ss [104, 156] pass |
| Output X fall transition (20-80 %) (ps) | 71.8 | 108 | tt [57.4, 86.2] pass; ss [86.4, 130] pass |
| Delay B to output X rising (50 %) (ps) | 192 | 315 | tt [154, 230] pass; ss [252, 378] pass |
| Delay B to output X falling (50 %) (ps) | 266 | 425 | tt [213, 319] pass; ss [340, 510] pass |
| Delay C to output X rising (50 %) (ps) | 194 | 322 | tt [155, 233] pass; ss [258, 386] pass |
| Delay C to output X falling (50 %) (ps) | 302 | 470 | tt [242, 362] pass; ss [376, 564] pass |
| Delay A to output DIS rising (50 %) (ps) | 210 | 322 | tt [168, 252] pass; ss [258, 386] pass |
| Delay A to output DIS falling (50 %) (ps) | 146 | 267 | tt [117, 175] pass; ss [214, 320] pass |
| Delay B to output DIS rising (50 %) (ps) | 269 | 397 | tt [215, 323] pass; ss [318, 476] pass |
| Delay B to output DIS falling (50 %) (ps) | 331 | 538 | tt [265, 397] pass; ss [430, 646] pass |
| Delay C to output DIS rising (50 %) (ps) | 216 | 330 | tt [173, 259] pass; ss [264, 396] pass |
| Delay C to output DIS falling (50 %) (ps) | 137 | 247 | tt [110, 164] pass; ss [198, 296] pass |
| Output DIS rise transition (20-80 %) (ps) | 183 | 271 | tt [146, 220] pass; ss [217, 325] pass |
| Output DIS fall transition (20-80 %) (ps) | 142 | 263 | tt [114, 170] pass; ss [210, 316] pass |
| Internal energy per output transition of X (A arcs), mean(rise, fall) - CV^2/2 (fJ) | 18 | 14.5 | tt [14.4, 21.6] pass; ss [11.6, 17.4] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__maj3_1 (tt, 50 ps / 5 fF): t_rise 121.2 ps, t_fall 180.7 ps, E 23.58 fJ, 8 sites.
