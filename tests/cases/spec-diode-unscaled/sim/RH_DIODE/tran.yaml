# RH_DIODE: spec (cicsim format: src, typ, min, max [absolute or % of typ], scale, digits, unit, name).
# Extension: `corner` (tt|ss) restricts an entry to one corner; entries without it apply to both.
# Stated DC test of the antenna diode (n+ diffusion 0.69 x 0.825 um = 0.569 um^2, perimeter 3.03 um,
# sky130_fd_pr__diode_pw2nd_05v5 from DIODE to VNB), bodies tied as in a row (VNB = VGND = 0),
# gmin 1e-18 (sim/tools/mkbench.py diode); build/pex/RH_DIODE.spice with the diode in um^2/um
# (work/tools/pex_diode.py: left in Magic's units it leaks 0.9 mA at 1.8 V, which every entry
# below rejects).
# typ: first measurement of the extracted netlist (sim/tools/run.py, first run).
# Hand check (tt): Is = js*A + jsw*P = 2.75e-15*0.569 + 6e-16*3.03 = 3.4 fA at the model's tref
# 30 C, about 1.9 fA at 25 C (Eg 1.05 eV, n 1.29), measured 1.80 fA; n*Vt = 1.2928*25.7 mV =
# 33.2 mV; 0.6 V forward: 1.8 fA * exp(0.6/0.0332) = 126 nA; forward voltage at 10 uA: 0.6 + 0.0332*ln(10u/126n) = 0.745 V. The kit's
# sky130_fd_sc_hs__diode_2 (0.642 um^2) leaks 9.41e-6 nW at DIODE = 1 (tt Liberty) = 5.2 fA at 1.8 V.

# Reverse leakage, DIODE at VDD: stated max typ + 20 % (the library's +-20 % rule on the first
# measurement); the junction's saturation current, exponential in temperature (ss at 100 C:
# 3300x tt). A larger leak means the junction, its area or the netlist units changed.
i_rev_tt:
  corner: tt
  src:
    - i_rev
  name: Reverse leakage |I(DIODE)| with DIODE at VDD (VNB = 0), tt_025C_1v80
  typ: 1.80
  min: 0
  max: 20%
  scale: 1e15
  digits: 3
  unit: fA

i_rev_ss:
  corner: ss
  src:
    - i_rev
  name: Reverse leakage |I(DIODE)| with DIODE at VDD (VNB = 0), ss_100C_1v60
  typ: 5920
  min: 0
  max: 20%
  scale: 1e15
  digits: 3
  unit: fA

# Forward conduction, DIODE 0.6 V below VNB: stated min typ - 20 % (the diode must clamp a node
# driven below the substrate), max typ + 20 %.
i_fwd_tt:
  corner: tt
  src:
    - i_fwd
  name: Forward current I(VNB -> DIODE) with DIODE at -0.6 V, tt_025C_1v80
  typ: 126.1
  min: -20%
  max: 20%
  scale: 1e9
  digits: 3
  unit: nA

i_fwd_ss:
  corner: ss
  src:
    - i_fwd
  name: Forward current I(VNB -> DIODE) with DIODE at -0.6 V, ss_100C_1v60
  typ: 10979
  min: -20%
  max: 20%
  scale: 1e9
  digits: 3
  unit: nA

# Forward voltage with 10 uA drawn out of DIODE: stated max typ + 5 %, min typ - 5 %. Tighter than
# +-20 %: the forward voltage moves by n*Vt*ln(k) for a k-fold current change (33 mV per e-fold at
# 25 C), so +-20 % (+-150 mV) would pass a diode ~90x weaker; +-5 % (+-37 mV) bounds it within ~3x.
v_fwd_tt:
  corner: tt
  src:
    - v_fwd
  name: Forward voltage VNB - DIODE at 10 uA, tt_025C_1v80
  typ: 745.2
  min: -5%
  max: 5%
  scale: 1e3
  digits: 3
  unit: mV

v_fwd_ss:
  corner: ss
  src:
    - v_fwd
  name: Forward voltage VNB - DIODE at 10 uA, ss_100C_1v60
  typ: 596.1
  min: -5%
  max: 5%
  scale: 1e3
  digits: 3
  unit: mV
