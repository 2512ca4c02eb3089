# RH_INV_X4

Library ARLEQ_RH_SKY130A. Schematic `RH_INV_X4.sch`, symbol `RH_INV_X4.sym`, layout `RH_INV_X4.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Inverter, drive 4 (four N/P finger pairs in parallel).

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

5 sites x 0.48 um = 2.40 um wide, 3.33 um high; area 7.9920 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | Y | A | VGND | VNB | 0.74 | 0.15 |
| MN2 | nfet_01v8 | Y | A | VGND | VNB | 0.74 | 0.15 |
| MN3 | nfet_01v8 | Y | A | VGND | VNB | 0.74 | 0.15 |
| MN4 | nfet_01v8 | Y | A | VGND | VNB | 0.74 | 0.15 |
| MP1 | pfet_01v8_hvt | Y | A | VPWR | VPB | 1.12 | 0.15 |
| MP2 | pfet_01v8_hvt | Y | A | VPWR | VPB | 1.12 | 0.15 |
| MP3 | pfet_01v8_hvt | Y | A | VPWR | VPB | 1.12 | 0.15 |
| MP4 | pfet_01v8_hvt | Y | A | VPWR | VPB | 1.12 | 0.15 |

One finger per device (nf=1, mult=1).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_INV_X4/tran.spi`, measures `sim/RH_INV_X4/tran.meas`, spec `sim/RH_INV_X4/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Input slew 20-80 % (condition) (ps) | 50 | 50 | tt [49, 51] pass; ss [49, 51] pass |
| Delay A to output rising (50 %) (ps) | 44 | 54.3 | tt [35.1, 52.7] pass; ss [43.4, 65] pass |
| Delay A to output falling (50 %) (ps) | 24.9 | 35.5 | tt [19.8, 29.8] pass; ss [28.3, 42.5] pass |
| Output rise transition (20-80 %) (ps) | 24.5 | 30.9 | tt [19.5, 29.3] pass; ss [24.6, 37] pass |
| Output fall transition (20-80 %) (ps) | 15.3 | 17.6 | tt [12.2, 18.4] pass; ss [14.1, 21.1] pass |
| Internal energy per output transition, mean(rise, fall) - CV^2/2 (fJ) | 9.12 | 7.91 | tt [7.26, 10.9] pass; ss [6.3, 9.44] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__inv_4 (tt, 50 ps / 5 fF): t_rise 34.3 ps, t_fall 20.2 ps, E 19.67 fJ, 5 sites.
