cell: RH_INV_X1
corner: ss_100C_1v60
kind: logic
measures:
  vdd_run: 1.6
  slew_in: 4.9998e-11
  tpd_rise: 9.408127e-11
  tpd_fall: 5.491526e-11
  tr_out: 8.428857e-11
  e_vdd_rise: 1.90013e-14
  e_vdd_fall: -4.32124e-16
  e_int: 2.884608e-15
  y_s0: 1.6
  y_s1: 7.954922e-09
  y_s2: 1.6
  y_s3: 7.954922e-09
spec:
- spec: slew_in_ss
  src: slew_in
  name: Input slew 20-80 % (condition), ss_100C_1v60
  value: 49.998
  unit: ps
  typ: 50.0
  min: 49.0
  max: 51.0
  pass: true
- spec: tpd_rise_ss
  src: tpd_rise
  name: Delay A to output rising (50 %), ss_100C_1v60
  value: 94.08126999999999
  unit: ps
  typ: 94.1
  min: 75.28
  max: 112.91999999999999
  pass: true
- spec: tpd_fall_ss
  src: tpd_fall
  name: Delay A to output falling (50 %), ss_100C_1v60
  value: 54.91526
  unit: ps
  typ: 54.9
  min: 43.92
  max: 65.88
  pass: true
- spec: tr_out_ss
  src: tr_out
  name: Output rise transition (20-80 %), ss_100C_1v60
  value: 84.28857
  unit: ps
  typ: 84.3
  min: 67.44
  max: 101.16
  pass: true
- spec: tf_out_ss
  src: tf_out
  name: Output fall transition (20-80 %), ss_100C_1v60
  value: null
  unit: ps
  typ: 37.3
  min: 29.839999999999996
  max: 44.76
  pass: false
- spec: e_int_ss
  src: e_int
  name: Internal energy per output transition, mean(rise, fall) - CV^2/2, ss_100C_1v60
  value: 2.884608
  unit: fJ
  typ: 2.88
  min: 2.304
  max: 3.456
  pass: true
func:
- vector: 0
  inputs:
    A: 0
  pin: Y
  volts: 1.6
  sim: '1'
  verilog: '1'
  pass: true
- vector: 1
  inputs:
    A: 1
  pin: Y
  volts: 7.954922e-09
  sim: '0'
  verilog: '0'
  pass: true
- vector: 2
  inputs:
    A: 0
  pin: Y
  volts: 1.6
  sim: '1'
  verilog: '1'
  pass: true
- vector: 3
  inputs:
    A: 1
  pin: Y
  volts: 7.954922e-09
  sim: '0'
  verilog: '0'
  pass: true
pass: false
