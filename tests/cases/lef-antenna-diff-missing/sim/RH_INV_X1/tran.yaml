# RH_INV_X1: spec (cicsim format: src, typ, min, max [absolute or % of typ], scale, digits, unit, name).
# Extension: `corner` (tt|ss) restricts an entry to one corner; entries without it apply to both.
# typ: first measurement of the extracted netlist (sim/tools/run.py, first run); limits +-20 %.
# Condition: input slew 50 ps (20-80 %), load 5 fF, as the kit Liberty reference point.

slew_in_tt:
  corner: tt
  src:
    - slew_in
  name: Input slew 20-80 % (condition), tt_025C_1v80
  typ: 50.0
  min: -2%
  max: 2%
  scale: 1e+12
  digits: 3
  unit: ps

tpd_rise_tt:
  corner: tt
  src:
    - tpd_rise
  name: Delay A to output rising (50 %), tt_025C_1v80
  typ: 72.3
  min: -20%
  max: 20%
  scale: 1e+12
  digits: 3
  unit: ps

tpd_fall_tt:
  corner: tt
  src:
    - tpd_fall
  name: Delay A to output falling (50 %), tt_025C_1v80
  typ: 40.9
  min: -20%
  max: 20%
  scale: 1e+12
  digits: 3
  unit: ps

tr_out_tt:
  corner: tt
  src:
    - tr_out
  name: Output rise transition (20-80 %), tt_025C_1v80
  typ: 61.1
  min: -20%
  max: 20%
  scale: 1e+12
  digits: 3
  unit: ps

tf_out_tt:
  corner: tt
  src:
    - tf_out
  name: Output fall transition (20-80 %), tt_025C_1v80
  typ: 26.9
  min: -20%
  max: 20%
  scale: 1e+12
  digits: 3
  unit: ps

e_int_tt:
  corner: tt
  src:
    - e_int
  name: Internal energy per output transition, mean(rise, fall) - CV^2/2, tt_025C_1v80
  typ: 3.34
  min: -20%
  max: 20%
  scale: 1e+15
  digits: 3
  unit: fJ

slew_in_ss:
  corner: ss
  src:
    - slew_in
  name: Input slew 20-80 % (condition), ss_100C_1v60
  typ: 50.0
  min: -2%
  max: 2%
  scale: 1e+12
  digits: 3
  unit: ps

tpd_rise_ss:
  corner: ss
  src:
    - tpd_rise
  name: Delay A to output rising (50 %), ss_100C_1v60
  typ: 94.1
  min: -20%
  max: 20%
  scale: 1e+12
  digits: 3
  unit: ps

tpd_fall_ss:
  corner: ss
  src:
    - tpd_fall
  name: Delay A to output falling (50 %), ss_100C_1v60
  typ: 54.9
  min: -20%
  max: 20%
  scale: 1e+12
  digits: 3
  unit: ps

tr_out_ss:
  corner: ss
  src:
    - tr_out
  name: Output rise transition (20-80 %), ss_100C_1v60
  typ: 84.3
  min: -20%
  max: 20%
  scale: 1e+12
  digits: 3
  unit: ps

tf_out_ss:
  corner: ss
  src:
    - tf_out
  name: Output fall transition (20-80 %), ss_100C_1v60
  typ: 37.3
  min: -20%
  max: 20%
  scale: 1e+12
  digits: 3
  unit: ps

e_int_ss:
  corner: ss
  src:
    - e_int
  name: Internal energy per output transition, mean(rise, fall) - CV^2/2, ss_100C_1v60
  typ: 2.88
  min: -20%
  max: 20%
  scale: 1e+15
  digits: 3
  unit: fJ
