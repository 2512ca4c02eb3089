# RH_MAJ3_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_MAJ3_X1.sch`, symbol `RH_MAJ3_X1.sym`, layout `RH_MAJ3_X1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

3-input majority, drive 1: X = (A & B) | (A & C) | (B & C). A mirror gate MN = !(A.B + C.(A + B)) (nfet and pfet networks of the same topology, at most two devices in series) followed by a single output inverter (MN -> X).

## Truth table

| A | B | C | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1, met1 (the router joins its two gates on met1) |
| B | input | li1 |
| C | input | li1 |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| X | output | li1 |

## Size

9 sites x 0.48 um = 4.32 um wide, 3.33 um high; area 14.3856 um^2.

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

One finger per device (nf=1, mult=1); 12 devices. Internal nets: MN (mirror-gate output), XN/XP (A-B series
node), Z/ZP (common node of the C device and the parallel A, B devices).

## Single event

Critical charge of a strike on the output (double exponential 10 ps / 150 ps, out of a node at 1 to VNB, into a
node at 0 from VPB; `seu/README.md`), extracted layout (`build/pex/RH_MAJ3_X1.spice`), 5 fF on X: the smallest
charge that takes the struck output through VDD/2 at any time in the 1 ns after the strike (a glitch counts).
Inputs all equal (A = B = C = v, X driven to v):

| output | driven level | tt (fC) | ss (fC) |
|---|---|---:|---:|
| X | 0 | 50.8 | 32.6 |
| X | 1 | 28.0 | 20.5 |

**Stated: 17 fC on X** (`seu/stated.yaml`, 17 % below the ss minimum 20.5 fC); `make -C seu check` strikes X at
both levels at tt and ss with it and fails on an excursion through VDD/2. X at 1 is the weaker level (the
single 0.84 um pfet restores it against the nfet-side strike).

```
python3 seu/seu.py sweep --cells RH_MAJ3_X1 RH_MAJ3_X2 RH_MAJ3D_X1 -j 2   # critical charges (reports/seu.md)
make -C seu check JOBS=2                                                  # stated figure, tt and ss (CI)
```

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_MAJ3_X1/tran.spi`, measures `sim/RH_MAJ3_X1/tran.meas`, spec `sim/RH_MAJ3_X1/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output rising (50 %) (ps) | 201 | 334 | tt [162, 244] pass; ss [270, 406] pass |
| Delay A to output falling (50 %) (ps) | 317 | 493 | tt [263, 395] pass; ss [409, 613] pass |
| Output rise transition (20-80 %) (ps) | 86.5 | 127 | tt [69.4, 104] pass; ss [102, 152] pass |
| Output fall transition (20-80 %) (ps) | 70.5 | 106 | tt [57.3, 85.9] pass; ss [86.4, 130] pass |
| Delay B to output rising (50 %) (ps) | 189 | 311 | tt [155, 233] pass; ss [255, 383] pass |
| Delay B to output falling (50 %) (ps) | 269 | 429 | tt [218, 326] pass; ss [346, 520] pass |
| Delay C to output rising (50 %) (ps) | 192 | 319 | tt [155, 233] pass; ss [258, 388] pass |
| Internal energy per output transition, mean(rise, fall) - CV^2/2 (fJ) | 17.1 | 13.8 | tt [13.9, 20.9] pass; ss [11.3, 16.9] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__maj3_1 (tt, 50 ps / 5 fF): t_rise 121.2 ps, t_fall 180.7 ps, E 23.58 fJ, 8 sites.
