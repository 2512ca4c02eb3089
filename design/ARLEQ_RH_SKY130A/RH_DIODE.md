# RH_DIODE

Library ARLEQ_RH_SKY130A. Schematic `RH_DIODE.sch`, symbol `RH_DIODE.sym`, layout `RH_DIODE.mag`, model in `verilog/ARLEQ_RH_SKY130A.v`.

## Function

Antenna diode: an n+ diffusion in the p-well (`sky130_fd_pr__diode_pw2nd_05v5`) from DIODE to the substrate (VNB).
A router ties DIODE to a net whose gate would otherwise collect too much plasma charge on its wires; the junction
discharges the net into the substrate (forward below VNB, reverse leakage above it). No logic: DIODE is an input
and only loads the net. LEF `CLASS CORE ANTENNACELL` with `ANTENNADIFFAREA` on DIODE (the diffusion area below).

## Pins

| pin | direction | layer |
|---|---|---|
| DIODE | input | li1 |
| VGND | inout (supply) | met1 (rail) |
| VNB | inout (supply) | pwell (body) |
| VPB | inout (supply) | nwell (body) |
| VPWR | inout (supply) | met1 (rail) |

DIODE is one li1 strip, x 0.155-0.805 um, y 0.26-3.075 um: both li1 tracks (x 0.24, 0.72) cross every met1 track
between the rails (y 0.555 ... 2.775) with a whole mcon on the pin, 14 access points.

## Size

2 sites x 0.48 um = 0.96 um wide, 3.33 um high; area 3.1968 um^2.

## Devices

| name | type | anode | cathode | area (um^2) | perimeter (um) |
|---|---|---|---|---|---|
| D1 | diode_pw2nd_05v5 | VNB | DIODE | 0.56925 | 3.03 |

One n+ diffusion (Magic `ndiode`) 0.69 x 0.825 um, x 0.135-0.825, y 0.28-1.105 um (the template's ndiff zone, diff/tap.9
0.34 um below the nwell), four 0.17 um licon cuts (`ndiodec`) to the pin. The schematic states area and perimeter in
the units Magic and xschem write (area=5.6925e11 perim=3.03e6, um^2 x 1e12 and um x 1e6; LVS compares them within 2 %);
the simulation netlist carries them in um^2 and um (`work/tools/pex_diode.py` says why).
LEF `ANTENNADIFFAREA 0.569250` (Magic's `lef write`: the `tiedown` diffusion on the pin's net; the `ANTENNAGATEAREA`
Magic also writes for the diode's device layer is dropped by `work/tools/lef_body_pins.py`).

## Measured

<!-- figures: filled by make -C sim report -->

Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; bench `sim/RH_DIODE/tran.spi`, measures `sim/RH_DIODE/tran.meas`, spec `sim/RH_DIODE/tran.yaml`.
Produced by `make -C work -j2 lpe && make -C sim -j2 all && make -C sim report`.

| quantity | tt_025C_1v80 | ss_100C_1v60 | spec |
|---|---:|---:|---|
| Reverse leakage \|I(DIODE)\| with DIODE at VDD (VNB = 0) (fA) | 1.8 | 5.92e+03 | tt [0, 2.16] pass; ss [0, 7.1e+03] pass |
| Forward current I(VNB -> DIODE) with DIODE at -0.6 V (nA) | 126 | 1.1e+04 | tt [101, 151] pass; ss [8.78e+03, 1.32e+04] pass |
| Forward voltage VNB - DIODE at 10 uA (mV) | 745 | 596 | tt [708, 782] pass; ss [566, 626] pass |

Nearest kit cell sky130_fd_sc_hs__diode_2: 2 sites.
