# RH_BUF_X4

Library ARLEQ_RH_SKY130A. Schematic `RH_BUF_X4.sch`, symbol `RH_BUF_X4.sym`, layout `RH_BUF_X4.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Non-inverting buffer, drive 4: input inverter (A -> A_N) then a 4-finger output inverter (A_N -> X).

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

8 sites x 0.48 um = 3.84 um wide, 3.33 um high; area 12.7872 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | A_N | A | VGND | VNB | 0.74 | 0.15 |
| MP1 | pfet_01v8_hvt | A_N | A | VPWR | VPB | 1.12 | 0.15 |
| MN2 | nfet_01v8 | X | A_N | VGND | VNB | 0.74 | 0.15 |
| MN3 | nfet_01v8 | X | A_N | VGND | VNB | 0.74 | 0.15 |
| MN4 | nfet_01v8 | X | A_N | VGND | VNB | 0.74 | 0.15 |
| MN5 | nfet_01v8 | X | A_N | VGND | VNB | 0.74 | 0.15 |
| MP2 | pfet_01v8_hvt | X | A_N | VPWR | VPB | 1.12 | 0.15 |
| MP3 | pfet_01v8_hvt | X | A_N | VPWR | VPB | 1.12 | 0.15 |
| MP4 | pfet_01v8_hvt | X | A_N | VPWR | VPB | 1.12 | 0.15 |
| MP5 | pfet_01v8_hvt | X | A_N | VPWR | VPB | 1.12 | 0.15 |

One finger per device (nf=1, mult=1).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_BUF_X4/tran.spi`, measures `sim/RH_BUF_X4/tran.meas`, spec `sim/RH_BUF_X4/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output rising (50 %) (ps) | 93.3 | 135 | tt [74.6, 112] pass; ss [108, 162] pass |
| Delay A to output falling (50 %) (ps) | 139 | 195 | tt [111, 167] pass; ss [156, 234] pass |
| Output rise transition (20-80 %) (ps) | 27.9 | 40.8 | tt [22.3, 33.5] pass; ss [32.6, 49] pass |
| Output fall transition (20-80 %) (ps) | 28.6 | 39.9 | tt [22.9, 34.3] pass; ss [31.9, 47.9] pass |
| Internal energy per output transition, mean(rise, fall) - CV^2/2 (fJ) | 29.4 | 23.6 | tt [23.5, 35.3] pass; ss [18.9, 28.3] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__buf_4 (tt, 50 ps / 5 fF): t_rise 81.8 ps, t_fall 85.3 ps, E 30.55 fJ, 7 sites.
