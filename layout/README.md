# Layout generator

`gen.py` writes every `.mag` of ARLEQ_RH_SKY130A from `cells.yaml` and `../tech/template.yaml`;
`arrays.py` writes the test library (cells between taps, the abutment array, the tap-pitch array) into
`build/arrays/ARLEQ_RH_TEST_SKY130A/` (work/Makefile does it before DRC; generated test data, not committed).
`make -C work check-generated` regenerates both and compares them with the committed files.

## Row-cell architecture (what gen.py draws today)

- nfet_01v8 diffusion grows up from y = 0.28, pfet_01v8_hvt diffusion down from y = 3.05; gates are
  vertical poly columns; contacts, gates and diffusion breaks follow `seq` left to right.
- Sources reach the li1 rails by stubs; a drain present on both sides is one li1 strip through the lane.
- One horizontal lane (li1 and poly, y 1.21–1.54, holding met1 track 1.295) carries every poly contact.
  A search places each lane net's li1 island(s) and poly pad, keeping li.3 / poly.2 spacing, npc away
  from the cell edge (npc.2 across the boundary), and gives each signal pin two on-grid access points
  (an li1-x / met1-y crossing where a whole mcon cut lies on the pin). The smallest width, then the
  leftmost placement that satisfies all of it, wins.
- met1 carries only the rails.

## Complex-cell architecture (style: complex; RH_MAJ3_X1, RH_MAJ3_X2)

The single lane cannot hold complex gates: two poly pads on neighbouring gates at the row cells'
0.43 um pitch are 0.16 apart (poly.2 wants 0.21), and crossing nets block it. Complex cells therefore:

- place devices from the same `islands`/`seq` description, but with 0.08 um between contacts and
  gates: the gate pitch is then 0.48 um, the li1 track pitch, so neighbouring gates' poly contacts fit
  side by side and each input pin reaches two track crossings right above its gate; the first island
  starts 0.22 um in so gate centres sit on li1 tracks (`align: false` lets a later island break the grid);
- route every net with `route.py`: an A* maze router on a 0.02 x 0.01 um grid over poly (outside
  diffusion), li1 and met1, with poly contacts and mcon as vias. Footprints carry the rule widths and
  are kept their spacing from other nets' shapes (inflated rectangles, conservative at corners);
  landings carry licon.8/8a, li.5, met1.4/5 enclosures; cuts keep licon.2 / ct.2 to every cut; pcs
  stay 0.19 from diffusion and 0.11 below psdm (licon.9, implant boundary 1.80 um); same-net notches
  are filled. Nets are routed in the described `route_order`, then in seeded shuffles (deterministic
  output) until all nets and two access points per signal pin fit.
- `notch_grow: true` (RH_GG_DLATCH_X1 only): a diagonal gap between two shapes of one net is
  bridged by the corner box grown by a wire width into both shapes; the default bare corner box
  touches each shape at a corner only (met1.1/met1.2 in that cell). Off for every other cell,
  whose .mag files are unchanged (`gen.py --check`).

Measured: RH_MAJ3_X1 9 sites (hs maj3_1: 8), RH_MAJ3_X2 10 sites (hs maj3_2: 10); both Magic
`drc(full)` and KLayout clean between taps and in the abutment array, LVS "match uniquely".
`python3 layout/gen.py` writes all cells in about 20 s.

## Two-input gates (RH_NAND2_X1/X2, RH_NOR2_X1/X2; complex style)

One island each, one Euler path of both networks (n side VGND A - B Y B - A VGND, p side
VPWR A Y B VPWR B Y A VPWR for NAND2, the dual for NOR2; "-" an uncontacted stack node), repeated
for X2. Their drives equal RH_INV_X1 / RH_INV_X2 on both edges (`make -C char drive`), so the series
stack is fingered: NAND2 two (X1) / four (X2) stacks of 0.64 um nfets (one stack of two 0.64 um nfets
carries 0.51x the current of one 0.74 um nfet at Vgs 1.8 V, Vds 0.9 V, tt; two 0.74 um ones 0.61x) and
0.56 um pfets; NOR2 two / four stacks of 1.12 um pfets (0.51x of one) and 0.42 um nfets. With 0.74 um
nfets NAND2_X2 did not route within 20 minutes (its poly-contact band between the nfets and the psdm
edge shrinks to 0.40 um); at 0.64 um every cell routes in under 2 s. Measured: 6 / 10 sites for X1 / X2
(hs nand2_1, nor2_1: 3; nand2_2, nor2_2: 5 sites, with hs nand2_1's fall and nor2_1's rise 1.5x and
2.1x weaker than hs inv_1's, delay slope over load in the hs Liberty); `reports/unmet.md`.

## Antenna diode (RH_DIODE; kind: diode)

`kind: diode` in `cells.yaml`: an n+ diffusion diode (`ndiode` + `ndiodec`, sky130_fd_pr__diode_pw2nd_05v5
to the pwell/VNB) in the nfet zone, its pin one li1 strip, 2 sites, LEF `CLASS CORE ANTENNACELL`.

## Hardened cells drawn (issue 6)

All through the per-cell gates (Magic `drc(full)` and KLayout between taps and in `ABUT_ARRAY`, LVS
"match uniquely", extracted tt/ss benches); descriptions at the end of `cells.yaml`:
- RH_MAJ3D_X1, 18 sites: MAJ3 (as RH_MAJ3_X1) plus NOR3 + AOI31 for DIS = !(ABC + !A!B!C) in one
  island sharing the A, B, C gate columns (order N C B A A B C); inputs cross the cell on met1.
  Uses the opt-in router keys below and `jog_fill` (two poly-contact landings 0.02 um apart on one
  gate are covered by their bounding box: one li.1 error otherwise).
- RH_DICE_DLATCH_P_X1 30 sites, RH_DICE_DLATCH_N_X1 34 sites: shared-gate DICE columns, nfet access
  islands (`only: n`), 0.48 um routing gaps.
- RH_QUATRO_DLATCH_X1, 26 sites: the DICE P latch with the Quatro core (no gaps around the access
  islands; 24 and 25 sites did not route).
- RH_GG_DLATCH_X1, 20 sites: clocked input inverter, delay chain, clocked C-element; `notch_grow`
  (a diagonal same-net gap bridged by a box grown into both shapes; the bare corner box left a
  met1.1/met1.2 error).
The default router with `notch_grow` / `jog_fill` on for every cell would change the committed MAJ3 and
DICE layouts; they stay opt-in until those cells are signed off again with them.
`gen.py --check -j5` over all cells: 12 min 36 s wall, 15 min 47 s CPU (loaded 8-core box).

## DICE latches with reset (RH_DICE_DLATCHR_P_X1 38 sites, RH_DICE_DLATCHR_N_X1 37 sites)

The latches' descriptions with the reset taken through the access devices: the access gate G becomes a
NAND2 (N: NAND(GATE_N, RESET_B), the clock inverter's place; P: a GATE inverter and NAND(!GATE, RESET_B)), and
the two D inverters become NAND(D, RESET_B), so RESET_B = 0 opens the access devices and writes the reset state
into all four storage nodes. Each routed in about a minute (`notch_grow` on: a met1.1 notch otherwise). The D
NANDs' nfets are 0.64 um: at 0.42 the P latch could not be written from the opposite state at ss. Tried first
(in parallel, not kept): the latches with four extra reset devices on X1..X4 in their own islands (pfets gated by
RESET_B, nfets by its inverse), which cycled in rip-up for two hours.

## DICE flip-flops (composites: RH_DICE_DFF_X1, RH_DICE_DFFR_X1)

Status 2026-12-16: RH_DICE_DFF_X1 and RH_DICE_DFFR_X1 (the reset latches, 77 sites; CLK, RESET_B and MQ on
met2) are composites as below; no flat description of the DFF routes (a flat DFFR was not attempted). The
best flat description so far is kept in `layout/pending/RH_DICE_DFF_X1.yaml` (outside `cells.yaml`, so `gen.py`
keeps working for every other cell). What the flat attempts assumed:

Latch-up choice (flat DFF): keep the DFF at or under 58 sites (27.84 um), so that it sits between two RH_TAP at
the stated 29 um tap pitch like every other cell; no tap column inside the cell. A tap inside would join
VNB to VGND and VPB to VPWR in the cell's own extraction: `ext2spice short resistor` then writes 0-ohm
resistors that the DFF schematic does not draw (RH_TAP's schematic does), so LVS would need schematic
changes. The island descriptions tried are 57-58 sites with `gap` 0.44 um (no extra column pitch) on
the islands that carry few crossings and 0.48 um (one extra 0.48 pitch, room for about three li1
tracks) beside the DICE core and access islands.

What was tried (each with `GEN_DEBUG=1`, `timeout` 15-40 min, 1 job each, 2 at a time):
- the master as the drawn N latch (clock inverter left, `[DB, DI, R, M1, SB]` after core 2) plus the
  slave as the P latch; the clock island in the middle; the DB inverter beside the D inverters; the SB/SN
  inverters in one island or split; the slave mirrored left of the clock island (clock between the two
  blocks). With the plain router every variant cycles in rip-up among the master nets M1..M4, CKN, DB,
  DN (the master core and access islands carry two more crossings than in the N latch: M2 to the SN
  inverter and CKN to the CKP inverter, or CKP across the master).
- Router options added for this (all opt-in per cell, below); the master alone then routes in a few
  rip-ups when it is routed first as a stage (`stages`), but the net that joins the two blocks (CKP
  from the clock island to the slave access gates) then finds no path over the frozen master, and
  routed inside the master stage it brings the master back to cycling.
- Untried: a clock inverter pair per block (CKP made from CKN beside the slave needs CKN across the
  master instead), met2 inside the flat cell.

The library's RH_DICE_DFF_X1 (`layout/composite.py`, `layout/composites.yaml`; hierarchical schematic:
master N latch, RH_TAP, slave P latch): 66 sites (31.68 um; the tap inside keeps every diffusion within
the latch-up distance), CLK and master-Q -> slave-D on met2 with mcon/via1 stacks on the latches' access
points; `composite.py --check` (in `make -C work check-generated`) regenerates it. Measured 2026-12-16:
Magic `drc(full)` 0 and KLayout 0 between two RH_TAP and in ABUT_ARRAY; LVS "match uniquely"; tt/ss
benches pass; tt CLK->Q 260/301 ps (1.36x/1.45x hs dfxtp_1), setup 660 ps, hold -184 ps; area 3.88x hs
dfxtp_1. How a cell with its own tap goes through each gate:
- extraction (`work/magic/ext.tcl`): flattened under its own name, instances' labels dropped, so all
  seven ports stay (VPB/VPWR and VNB/VGND joined by `short resistor` 0-ohm resistors);
- LVS (`work/tools/lvs_wrap.py`): netgen keeps a zero-valued device between two ports, and Magic hangs
  the devices on one name of each pair, so the cell is compared one level up, in a wrapper that ties
  VPB to VPWR and VNB to VGND in both netlists (as a row does); cells without an RH_TAP in their
  schematic are compared directly;
- simulation netlist (`work/tools/pex_ports.py`): the two 0-ohm resistors are dropped (ngspice makes
  them 1e-12 ohm, which wrecked the leakage and energy of a bench that ties both ports to one node);
- LEF (`work/magic/lef.tcl`): leaf cells are read before composites (else Magic renamed the second
  copies RH_TAP_a ...); library GDS (`work/klayout/assemble.py`): a composite's instances point at the
  library's own cells (else RH_TAP$1 ...);
- arrays (`layout/arrays.py`): in ABUT_ARRAY the cell counts as two runs, left and right of its tap;
- arleq `wells`: the x span of a placed tap takes the tap implants (integration tests in tests/cli.rs);
- `sim/tools/dice_distance.py` reads through the `use` lines and names the master ring M1..M4.

### Router changes (route.py, gen.py)

Output-identical (every committed .mag unchanged, `gen.py --check`; layout unit tests pass):
other nets' shapes, cuts and diffusion are binned by x (`XIndex`) while one net routes; cached
via checks are dropped only near the new cuts of a committed path (not all of them); the A* runs
on flat integer nodes with the same push order and tie-breaks; `open_mask` and the poly/diffusion
mask are row slices instead of per-node loops. RH_DICE_DLATCH_N_X1: 73 s -> 41 s.

Opt-in keys in a cell's description (they change only the cells that set them):
- `window: W` (um): a net searches only within W of its terminals' x extent (failed searches stop
  there instead of flooding the cell);
- `step_cost: {layer: c}`, `net_cost: {NET: {layer: c}}`: step costs (default poly 2, li1 1, met1 4;
  e.g. long nets biased to met1);
- `deep_ties: true`: A* ties broken towards the deeper node;
- `rip_shuffle: true`: a rip-up conflict seen before routes its group in a seeded shuffled order;
- `rip_around: true`: a conflict seen before keeps its blockers and rips the nets in the way of the
  path around them;
- `history: H`: PathFinder-style congestion cost, raised by H per node along a failed net's path;
- `keep_pins: true`: pin nets, once routed with their access points, are not ripped;
- `stages: [[nets], ..]` (+ `stage_order: true`): route in stages, each with rip-up among its own
  nets on top of the frozen earlier stages (the rest of the nets join the last stage).
