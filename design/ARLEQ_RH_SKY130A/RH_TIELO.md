# RH_TIELO

Library ARLEQ_RH_SKY130A. Schematic `RH_TIELO.sch`, symbol `RH_TIELO.sym`, layout `RH_TIELO.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Tie-low cell: drives LO to VGND through an NMOS whose gate TP is held high by a diode-connected PMOS (no gate tied directly to a rail).

## Truth table

| LO |
|----|
| 0 |

## Pins

| pin | direction | layer |
|---|---|---|
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |
| LO | output | li1 |

## Size

2 sites x 0.48 um = 0.96 um wide, 3.33 um high; area 3.1968 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MP1 | pfet_01v8_hvt | TP | TP | VPWR | VPB | 0.84 | 0.15 |
| MN1 | nfet_01v8 | LO | TP | VGND | VNB | 0.74 | 0.15 |

One finger per device (nf=1, mult=1).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_TIELO/tran.spi`, measures `sim/RH_TIELO/tran.meas`, spec `sim/RH_TIELO/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| \|LO - VGND\| after settling (5 fF load) (mV) | 3.89e-13 | 2.85e-10 | tt [0, 10] pass; ss [0, 10] pass |

Functional: outputs for every input vector equal the Verilog model (Icarus): tt pass, ss pass.

Nearest kit cell sky130_fd_sc_hs__conb_1: 3 sites.
