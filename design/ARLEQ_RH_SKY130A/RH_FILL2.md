# RH_FILL2

Library ARLEQ_RH_SKY130A. Schematic `RH_FILL2.sch`, symbol `RH_FILL2.sym`, layout `RH_FILL2.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Filler, 2 sites: rails and wells only, no devices.

## Pins

| pin | direction | layer |
|---|---|---|
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |

## Size

2 sites x 0.48 um = 0.96 um wide, 3.33 um high; area 3.1968 um^2.

## Devices

None (no transistors).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_FILL2/tran.spi`, measures `sim/RH_FILL2/tran.meas`, spec `sim/RH_FILL2/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Leakage \|I(VPWR)\| at VDD (VPB=VPWR, VNB=VGND) (nA) | 0 | 0 | tt [0, 1] pass; ss [0, 1] pass |

Nearest kit cell sky130_fd_sc_hs__fill_2: 2 sites.
