# RH_INV_X2

Library ARLEQ_RH_SKY130A. Schematic `RH_INV_X2.sch`, symbol `RH_INV_X2.sym`, layout `RH_INV_X2.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Inverter, drive 2 (two N/P finger pairs in parallel).

## Truth table

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| Y | output | li1 |

## Size

3 sites x 0.48 um = 1.44 um wide, 3.33 um high; area 4.7952 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | Y | A | VGND | VNB | 0.74 | 0.15 |
| MN2 | nfet_01v8 | Y | A | VGND | VNB | 0.74 | 0.15 |
| MP1 | pfet_01v8_hvt | Y | A | VPWR | VPB | 1.12 | 0.15 |
| MP2 | pfet_01v8_hvt | Y | A | VPWR | VPB | 1.12 | 0.15 |

One finger per device (nf=1, mult=1).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_INV_X2/tran.spi`, measures `sim/RH_INV_X2/tran.meas`, spec `sim/RH_INV_X2/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output rising (50 %) (ps) | 52.5 | 66.3 | tt [41.8, 62.8] pass; ss [52.8, 79.2] pass |
| Delay A to output falling (50 %) (ps) | 30.7 | 42 | tt [24.4, 36.6] pass; ss [33.4, 50.2] pass |
| Output rise transition (20-80 %) (ps) | 34.5 | 46.6 | tt [27.5, 41.3] pass; ss [37.1, 55.7] pass |
| Output fall transition (20-80 %) (ps) | 19.1 | 22.7 | tt [15.3, 22.9] pass; ss [18.2, 27.2] pass |
| Internal energy per output transition, mean(rise, fall) - CV^2/2 (fJ) | 4.83 | 4.2 | tt [3.82, 5.72] pass; ss [3.32, 4.98] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__inv_2 (tt, 50 ps / 5 fF): t_rise 37.0 ps, t_fall 24.7 ps, E 9.97 fJ, 3 sites.
