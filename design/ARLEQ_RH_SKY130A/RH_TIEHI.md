# RH_TIEHI

Library ARLEQ_RH_SKY130A. Schematic `RH_TIEHI.sch`, symbol `RH_TIEHI.sym`, layout `RH_TIEHI.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Tie-high cell: drives HI to VPWR through a PMOS whose gate TN is held low by a diode-connected NMOS (no gate tied directly to a rail).

## Truth table

| HI |
|----|
| 1 |

## Pins

| pin | direction | layer |
|---|---|---|
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| HI | output | li1 |

## Size

2 sites x 0.48 um = 0.96 um wide, 3.33 um high; area 3.1968 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | TN | TN | VGND | VNB | 0.42 | 0.15 |
| MP1 | pfet_01v8_hvt | HI | TN | VPWR | VPB | 0.84 | 0.15 |

One finger per device (nf=1, mult=1).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_TIEHI/tran.spi`, measures `sim/RH_TIEHI/tran.meas`, spec `sim/RH_TIEHI/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| \|HI - VPWR\| after settling (5 fF load) (mV) | 1.92e-11 | 1.35e-11 | tt [0, 10] pass; ss [0, 10] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__conb_1: 3 sites.
