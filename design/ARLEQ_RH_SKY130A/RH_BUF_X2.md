# RH_BUF_X2

Library ARLEQ_RH_SKY130A. Schematic `RH_BUF_X2.sch`, symbol `RH_BUF_X2.sym`, layout `RH_BUF_X2.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Non-inverting buffer, drive 2: small input inverter (A -> A_N) then a 2-finger output inverter (A_N -> X).

## Truth table

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| X | output | li1 |

## Size

6 sites x 0.48 um = 2.88 um wide, 3.33 um high; area 9.5904 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | A_N | A | VGND | VNB | 0.55 | 0.15 |
| MP1 | pfet_01v8_hvt | A_N | A | VPWR | VPB | 1.0 | 0.15 |
| MN2 | nfet_01v8 | X | A_N | VGND | VNB | 0.74 | 0.15 |
| MN3 | nfet_01v8 | X | A_N | VGND | VNB | 0.74 | 0.15 |
| MP2 | pfet_01v8_hvt | X | A_N | VPWR | VPB | 1.12 | 0.15 |
| MP3 | pfet_01v8_hvt | X | A_N | VPWR | VPB | 1.12 | 0.15 |

One finger per device (nf=1, mult=1).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_BUF_X2/tran.spi`, measures `sim/RH_BUF_X2/tran.meas`, spec `sim/RH_BUF_X2/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output rising (50 %) (ps) | 94.8 | 138 | tt [76.2, 114] pass; ss [111, 167] pass |
| Delay A to output falling (50 %) (ps) | 112 | 156 | tt [101, 151] pass; ss [143, 215] pass |
| Output rise transition (20-80 %) (ps) | 37.6 | 53.8 | tt [29.9, 44.9] pass; ss [42.7, 64.1] pass |
| Output fall transition (20-80 %) (ps) | 25.7 | 37.2 | tt [23, 34.4] pass; ss [33.2, 49.8] pass |
| Internal energy per output transition, mean(rise, fall) - CV^2/2 (fJ) | 16.6 | 13.5 | tt [12.9, 19.3] pass; ss [10.4, 15.6] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__buf_2 (tt, 50 ps / 5 fF): t_rise 75.0 ps, t_fall 88.0 ps, E 16.75 fJ, 5 sites.
