# RH_INV_X1

Library ARLEQ_RH_SKY130A. Schematic `RH_INV_X1.sch`, symbol `RH_INV_X1.sym`, layout `RH_INV_X1.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Inverter, drive 1 (one N/P finger pair).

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
| MP1 | pfet_01v8_hvt | Y | A | VPWR | VPB | 1.12 | 0.15 |

One finger per device (nf=1, mult=1).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_INV_X1/tran.spi`, measures `sim/RH_INV_X1/tran.meas`, spec `sim/RH_INV_X1/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output rising (50 %) (ps) | 72.5 | 94.4 | tt [57.8, 86.8] pass; ss [75.3, 113] pass |
| Delay A to output falling (50 %) (ps) | 41 | 55.1 | tt [32.7, 49.1] pass; ss [43.9, 65.9] pass |
| Output rise transition (20-80 %) (ps) | 61.4 | 84.7 | tt [48.9, 73.3] pass; ss [67.4, 101] pass |
| Output fall transition (20-80 %) (ps) | 27 | 37.5 | tt [21.5, 32.3] pass; ss [29.8, 44.8] pass |
| Internal energy per output transition, mean(rise, fall) - CV^2/2 (fJ) | 3.39 | 2.93 | tt [2.67, 4.01] pass; ss [2.3, 3.46] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__inv_1 (tt, 50 ps / 5 fF): t_rise 48.1 ps, t_fall 34.3 ps, E 6.75 fJ, 3 sites.
