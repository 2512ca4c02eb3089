# RH_TAP

Library ARLEQ_RH_SKY130A. Schematic `RH_TAP.sch`, symbol `RH_TAP.sym`, layout `RH_TAP.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Well/substrate tap: an n-tap ties the n-well (VPB) to VPWR and a p-tap ties the p-well (VNB) to VGND. No transistors.

Schematic: two 0-ohm resistors (`devices/res.sym`, value=0) R1 VNB-VGND and R2 VPWR-VPB stand for the diffusion ties. They match a layout netlist written with `ext2spice short resistor`; with plain `ext2spice lvs` Magic drops the shorted ports and netgen reports the empty cell as "not checked" (pin lists equivalent).

## Tap distance

Largest RH_TAP pitch: **29 um** (every diffusion within Magic's 15 um LU.2/LU.3 limit of a contacted
tap). Proven by `TAP_PITCH.mag` (`layout/arrays.py`, written into `build/arrays/ARLEQ_RH_TEST_SKY130A/`) in `make -C work all` (Magic `drc(full)`, 0
errors); a 30.72 um pitch fails LU.2/LU.3. The block flow (`flow/`) places RH_TAP as a checkerboard at distance 20 um with RH_TAP end caps
(`tech/template.yaml` `tap.flow_distance`; `reports/block.md`).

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

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_TAP/tran.spi`, measures `sim/RH_TAP/tran.meas`, spec `sim/RH_TAP/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Leakage \|I(VPWR)\| at VDD (VPB, VNB only through the tap) (nA) | 0 | 0 | tt [0, 1] pass; ss [0, 1] pass |
| Resistance VPWR-VPB (1 mA forced) (ohm) | 1.11e-12 | 1.11e-12 | tt [0, 1] pass; ss [0, 1] pass |
| Resistance VNB-VGND (1 mA forced) (ohm) | 1e-12 | 1e-12 | tt [0, 1] pass; ss [0, 1] pass |

Nearest kit cell sky130_fd_sc_hs__tapvpwrvgnd_1: 1 sites.
