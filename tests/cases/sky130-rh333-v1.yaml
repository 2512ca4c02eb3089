# Row template as of the first case libraries (implant boundary at 1.59 um):
# the damaged copies in tests/cases/ were cut from cells drawn on it, so the
# cases check against it (expect: `profile ../sky130-rh333-v1.yaml`), not
# against the live tech/template.yaml.
# ARLEQ row template "sky130-rh333": written once, read by the layout generator
# (layout/gen.py), by arleq (profile sky130-rh333) and by the flow (work/, flow/).
# All lengths in micrometres. Magic internal unit = 0.005 um (magscale 1 2).
name: sky130-rh333
library: ARLEQ_RH_SKY130A
process: sky130A
grid: 0.005                    # manufacturing grid
dbu_per_um: 1000               # GDS database unit = 1 nm
site:
  name: unit                   # same SITE as $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
  width: 0.48
  height: 3.33                 # 9 met1 pitches of 0.37
symmetry: X Y

# Power rails: met1 centred on the cell's bottom (VGND) and top (VPWR) edge,
# the full cell width; li1 beneath, strapped by mcon on every site centre.
rails:
  - {net: VGND, y: 0.0,  met1_width: 0.48, li1_width: 0.17}
  - {net: VPWR, y: 3.33, met1_width: 0.48, li1_width: 0.17}
rail_mcon: {size: 0.17, pitch: 0.48, offset: 0.24}

# Fixed well / implant / threshold regions (y ranges, full cell width).
# Every cell carries them so that any two cells abut with no notch; Magic
# writes nsdm/psdm/hvtp from the MASKHINTS_* properties the generator sets.
wells:
  nwell: {y0: 1.445, y1: 3.33}   # VPB; holds every pfet_01v8_hvt
  pwell: {y0: 0.0,   y1: 1.445}  # VNB label carrier (no GDS layer)
implants:
  boundary_y: 1.59               # nsdm below, psdm above
  nsdm: {y0: 0.0,  y1: 1.59}
  psdm: {y0: 1.59, y1: 3.33}
  hvtp: {y0: 1.445, y1: 3.33}
# The tap cell (class CORE WELLTAP) swaps implants around its taps, but keeps
# the regular implant in a 0.38 um strip (n/psd.1 width) along both rails:
# at the top and bottom row of a block nothing lies beyond the rail, and the
# implant edge never steps at the row boundary. Band edges keep 0.38 um
# (n/psd.1, .2 euclidian) from the regular boundary at 1.59.
tap_implants:
  nsdm: [{y0: 0.0, y1: 0.38}, {y0: 1.97, y1: 2.95}]
  psdm: [{y0: 0.38, y1: 1.97}, {y0: 2.95, y1: 3.33}]
  hvtp: [{y0: 1.445, y1: 3.33}]
  ptap: {y0: 0.505, y1: 1.005}     # p-tap inside the psdm band, 0.125 clear of its edges
  ntap: {y0: 2.095, y1: 2.825}     # n-tap inside the nsdm band and 0.18 inside the nwell

# Device zones used by the generator (diffusion anchored to the rails).
zones:
  ndiff: {y0: 0.28, max_w: 0.74}     # nfet_01v8 diffusion grows up from y0
  pdiff: {y1: 3.05, max_w: 1.32}     # pfet_01v8_hvt diffusion grows down from y1
  lane:  {y0: 1.21, y1: 1.54}        # the one horizontal li1/poly lane between them
  edge_diff_margin: 0.135            # diff to cell edge (diff/tap.3 0.27 across the boundary)

# Routing tracks, as in $FLOW_HOME/platforms/sky130hs/make_tracks.tcl
tracks:
  li1:  {x_pitch: 0.48, x_offset: 0.24, y_pitch: 0.37, y_offset: 0.185}
  met1: {x_pitch: 0.37, x_offset: 0.185, y_pitch: 0.37, y_offset: 0.185}
  met2: {x_pitch: 0.48, x_offset: 0.24, y_pitch: 0.48, y_offset: 0.24}
tech_lef: "${FLOW_HOME}/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"   # read by arleq (pin-access, array-route)

pins:
  power: [VPWR, VGND, VPB, VNB]
  signal_names: [A, B, C, X, Y, HI, LO, D, Q, GATE, GATE_N, CLK, RESET_B, DIS]
  signal_layer: li1            # signal pins are li1 shapes covering an li1-x / met1-y track crossing

# Latch-up: Magic's LU.2/LU.3 allow 15 um from any diffusion to a contacted
# tap. max_distance is the largest RH_TAP pitch the library states; the test
# array TAP_PITCH places taps at that pitch with diffusion-only fillers and must
# pass drc(full) (measured: 29.76 um pitch passes, 30.72 um fails LU.2/LU.3).
# The flow places taps every 14 um, as sky130hs tapcell.tcl.
tap:
  cell: RH_TAP
  max_distance: 29.0
  flow_distance: 14.0

# Width and spacing rules the arleq abutment check applies across cell edges.
# Source: SkyWater SKY130 periphery rules (docs/rules/periphery-rules.rst),
# values in um; IDs as in the rule manual. Appended by arleq (src/profile.rs).
rules:
  - {id: nwell.1,    kind: width,   layers: [nwell],      value: 0.84,  description: "min. nwell width"}
  - {id: nwell.2a,   kind: spacing, layers: [nwell],      value: 1.27,  description: "min. nwell spacing"}
  - {id: diff/tap.1, kind: width,   layers: [diff],       value: 0.15,  description: "min. diff width"}
  - {id: diff/tap.1, kind: width,   layers: [tap],        value: 0.15,  description: "min. tap width"}
  - {id: diff/tap.3, kind: spacing, layers: [diff],       value: 0.27,  description: "min. diff to diff spacing"}
  - {id: diff/tap.3, kind: spacing, layers: [tap],        value: 0.27,  description: "min. tap to tap spacing"}
  - {id: diff/tap.3, kind: spacing, layers: [diff, tap],  value: 0.27,  description: "min. spacing of non-abutting diff to tap"}
  - {id: poly.1a,    kind: width,   layers: [poly],       value: 0.15,  description: "min. poly width"}
  - {id: poly.2,     kind: spacing, layers: [poly],       value: 0.21,  description: "min. poly spacing"}
  - {id: poly.4,     kind: spacing, layers: [poly, diff], value: 0.075, description: "min. field poly to diff spacing"}
  - {id: licon.1,    kind: width,   layers: [licon1],     value: 0.17,  description: "licon size"}
  - {id: licon.2,    kind: spacing, layers: [licon1],     value: 0.17,  description: "min. licon spacing"}
  - {id: li.1,       kind: width,   layers: [li1],        value: 0.17,  description: "min. li1 width"}
  - {id: li.3,       kind: spacing, layers: [li1],        value: 0.17,  description: "min. li1 spacing"}
  - {id: ct.1,       kind: width,   layers: [mcon],       value: 0.17,  description: "mcon size"}
  - {id: ct.2,       kind: spacing, layers: [mcon],       value: 0.19,  description: "min. mcon spacing"}
  - {id: m1.1,       kind: width,   layers: [met1],       value: 0.14,  description: "min. met1 width"}
  - {id: m1.2,       kind: spacing, layers: [met1],       value: 0.14,  description: "min. met1 spacing"}
  - {id: nsd.1,      kind: width,   layers: [nsdm],       value: 0.38,  description: "min. nsdm width"}
  - {id: nsd.2,      kind: spacing, layers: [nsdm],       value: 0.38,  description: "min. nsdm spacing"}
  - {id: psd.1,      kind: width,   layers: [psdm],       value: 0.38,  description: "min. psdm width"}
  - {id: psd.2,      kind: spacing, layers: [psdm],       value: 0.38,  description: "min. psdm spacing"}
  - {id: hvtp.1,     kind: width,   layers: [hvtp],       value: 0.38,  description: "min. hvtp width"}
  - {id: hvtp.2,     kind: spacing, layers: [hvtp],       value: 0.38,  description: "min. hvtp spacing"}
