cell: RH_DIODE
corner: ss_100C_1v60
kind: diode
measures:
  vdd_run: 1.6
  i_rev: 0.7364788
  i_fwd: 1365924.0
spec:
- spec: i_rev_ss
  src: i_rev
  name: Reverse leakage |I(DIODE)| with DIODE at VDD (VNB = 0), ss_100C_1v60
  value: 736478800000000.0
  unit: fA
  typ: 5920
  min: 0.0
  max: 7104.0
  pass: false
- spec: i_fwd_ss
  src: i_fwd
  name: Forward current I(VNB -> DIODE) with DIODE at -0.6 V, ss_100C_1v60
  value: 1365924000000000.0
  unit: nA
  typ: 10979
  min: 8783.2
  max: 13174.8
  pass: false
- spec: v_fwd_ss
  src: v_fwd
  name: Forward voltage VNB - DIODE at 10 uA, ss_100C_1v60
  value: null
  unit: mV
  typ: 596.1
  min: 566.2950000000001
  max: 625.905
  pass: false
func: []
pass: false
