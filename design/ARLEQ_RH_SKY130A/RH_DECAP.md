# RH_DECAP

Library ARLEQ_RH_SKY130A. Schematic `RH_DECAP.sch`, symbol `RH_DECAP.sym`, layout `RH_DECAP.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Decoupling capacitor between VPWR and VGND: long-channel (L=1.12) NMOS with gate on VPWR and PMOS with gate on VGND, source/drain on the opposite rail.

## Pins

| pin | direction | layer |
|---|---|---|
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |

## Size

4 sites x 0.48 um = 1.92 um wide, 3.33 um high; area 6.3936 um^2.

## Devices

| name | type | D | G | S | B | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | VGND | VPWR | VGND | VNB | 0.55 | 1.12 |
| MP1 | pfet_01v8_hvt | VPWR | VGND | VPWR | VPB | 1 | 1.12 |

One finger per device (nf=1, mult=1).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_DECAP/tran.spi`, measures `sim/RH_DECAP/tran.meas`, spec `sim/RH_DECAP/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Capacitance VPWR(+VPB) to VGND(+VNB), small signal at VDD, 1 MHz (fF) | 15.2 | 15 | tt [12.2, 18.2] pass; ss [12, 18] pass |
| Leakage \|I(VPWR)\| at VDD (VPB=VPWR, VNB=VGND) (nA) | 1.39e-08 | 3.47e-09 | tt [0, 1] pass; ss [0, 1] pass |

Nearest kit cell sky130_fd_sc_hs__decap_4: 4 sites.
