cell: RH_DIODE
corner: tt_025C_1v80
kind: diode
measures:
  vdd_run: 1.8
  i_rev: 0.0009057781
  i_fwd: 63399.9
spec:
- spec: i_rev_tt
  src: i_rev
  name: Reverse leakage |I(DIODE)| with DIODE at VDD (VNB = 0), tt_025C_1v80
  value: 905778100000.0
  unit: fA
  typ: 1.8
  min: 0.0
  max: 2.16
  pass: false
- spec: i_fwd_tt
  src: i_fwd
  name: Forward current I(VNB -> DIODE) with DIODE at -0.6 V, tt_025C_1v80
  value: 63399900000000.0
  unit: nA
  typ: 126.1
  min: 100.88
  max: 151.32
  pass: false
- spec: v_fwd_tt
  src: v_fwd
  name: Forward voltage VNB - DIODE at 10 uA, tt_025C_1v80
  value: null
  unit: mV
  typ: 745.2
  min: 707.94
  max: 782.46
  pass: false
func: []
pass: false
