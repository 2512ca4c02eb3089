cell: RH_INV_X1
corner: tt_025C_1v80
kind: logic
measures:
  vdd_run: 1.8
  slew_in: 4.9998e-11
  tpd_rise: 7.227342e-11
  tpd_fall: 4.087862e-11
  tr_out: 6.111958e-11
  tf_out: 2.691459e-11
  e_vdd_rise: 2.37215e-14
  e_vdd_fall: -8.49095e-16
  e_int: 3.336202e-15
  y_s0: 1.8
  y_s1: 3.860082e-09
  y_s2: 1.8
  y_s3: 3.860082e-09
spec:
- spec: slew_in_tt
  src: slew_in
  name: Input slew 20-80 % (condition), tt_025C_1v80
  value: 49.998
  unit: ps
  typ: 50.0
  min: 49.0
  max: 51.0
  pass: true
- spec: tpd_rise_tt
  src: tpd_rise
  name: Delay A to output rising (50 %), tt_025C_1v80
  value: 72.27342
  unit: ps
  typ: 72.3
  min: 57.839999999999996
  max: 86.75999999999999
  pass: true
- spec: tpd_fall_tt
  src: tpd_fall
  name: Delay A to output falling (50 %), tt_025C_1v80
  value: 40.87862
  unit: ps
  typ: 40.9
  min: 32.72
  max: 49.08
  pass: true
- spec: tr_out_tt
  src: tr_out
  name: Output rise transition (20-80 %), tt_025C_1v80
  value: 61.11957999999999
  unit: ps
  typ: 61.1
  min: 48.88
  max: 73.32000000000001
  pass: true
- spec: tf_out_tt
  src: tf_out
  name: Output fall transition (20-80 %), tt_025C_1v80
  value: 26.91459
  unit: ps
  typ: 26.9
  min: 21.52
  max: 32.28
  pass: true
- spec: e_int_tt
  src: e_int
  name: Internal energy per output transition, mean(rise, fall) - CV^2/2, tt_025C_1v80
  value: 3.336202
  unit: fJ
  typ: 3.34
  min: 2.6719999999999997
  max: 4.008
  pass: true
func:
- vector: 0
  inputs:
    A: 0
  pin: Y
  volts: 1.8
  sim: '1'
  verilog: '1'
  pass: true
- vector: 1
  inputs:
    A: 1
  pin: Y
  volts: 3.860082e-09
  sim: '0'
  verilog: '0'
  pass: true
- vector: 2
  inputs:
    A: 0
  pin: Y
  volts: 1.8
  sim: '1'
  verilog: '1'
  pass: true
- vector: 3
  inputs:
    A: 1
  pin: Y
  volts: 3.860082e-09
  sim: '0'
  verilog: '0'
  pass: true
pass: true
