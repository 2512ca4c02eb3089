# Block place and route: rh_tmr_chain (flow/)

A small block built only from ARLEQ_RH_SKY130A cells, taken through OpenROAD-flow-scripts (ORFS)
to detailed routing and GDS, then checked with Magic `drc(full)` and the kit's KLayout deck.
Measured 2026-12-16 on cores 4-7 (`taskset -c 4-7`, `NUM_CORES=4`; on 2 cores, `rm -rf build/flow && time
make -C flow check TASKSET="taskset -c 2,3" NUM_CORES=2`: 3 min 55 s wall), with OpenROAD 26Q2,
KLayout 0.30.8 and Magic 8.3.629.

## Commands

```sh
make -C work gds          # prerequisite; flow/Makefile also calls it (no-op when up to date)
rm -rf build/flow && time make -C flow check    # platform, ORFS synth..GDS, Magic + KLayout DRC, pass marks
make -C flow summary      # step times, area, utilisation -> build/flow/summary.txt
```

`make -C flow check` from an empty `build/flow` (with `build/gds` already built) took **3 min 19 s
wall** (user 7 min 4 s) and exited 0 with `RESULT: PASS`. When nothing has changed, running it again
takes 23 s, because ORFS re-merges the GDS and both DRCs run again. The check exits non-zero on any
of the following:
the router's `5_route_drc.rpt` has a violation, the log's last `Number of violations` is not 0,
the Magic `errors` count is not 0, the KLayout report has an `<item>`, an expected cell count in
`6_final.v` is wrong, there is no RH_TAP in `6_final.def`, or a non-RH cell (or any `sky130_fd_sc*`
GDS structure) appears. I tested the failing path twice. The first time, the netlist had no RH_TAP
(physical cells are not written to the Verilog). The second time, I fed it the Magic report of an
earlier layout, which had 107 errors.

## The block

`flow/rh_tmr_chain.v` is instantiated structurally, because the library has no NAND/NOR to map
logic to. It is a triple-modular-redundant shift register, 16 stages × 3 lanes. Stages 0-7 use
RH_DICE_DFFR_X1 (async `rst_n`), and stages 8-15 use RH_DICE_DFF_X1. Each lane's next flop takes
the majority (RH_MAJ3_X1) of the three copies. Each stage has a disagreement flag,
`(a|b|c) & ~(a&b&c)`, built from MAJ3 gates with one input tied (MAJ3(a,b,1)=a|b, MAJ3(a,b,0)=a&b),
plus an inverter. The flags are ORed by an RH_MAJ3_X2 tree into `err`, which is held in an
RH_DICE_DLATCHR_P_X1. Six taps of the chain are latched, one into each latch type, and buffered
out. `make -C flow sim` checks it with Icarus against the library models: the chain delays `din`
by 16 clocks, `err` stays 0 while the lanes agree, and it rises when one lane is forced.
The result is SIM PASS.

Final netlist (`6_final.v`): 336 instances.
- Sequential: RH_DICE_DFFR_X1 24, RH_DICE_DFF_X1 24, RH_DICE_DLATCHR_P_X1 2, RH_DICE_DLATCHR_N_X1 1,
  RH_DICE_DLATCH_P_X1 1, RH_DICE_DLATCH_N_X1 1, RH_QUATRO_DLATCH_X1 1, RH_GG_DLATCH_X1 1.
- Logic: RH_MAJ3_X1 126, RH_MAJ3_X2 15, RH_INV_X1 20, RH_INV_X2 4, RH_INV_X4 3,
  RH_BUF_X2 16, RH_BUF_X4 2. The design has 3 + 2 of these; CTS and the resizer added the rest
  (ORFS metrics: 5 clock buffers, 13 timing-repair buffers).
- Ties: RH_TIEHI 47 and RH_TIELO 48 (`repair_tie_fanout`: one tie per load).
- Physical cells (`6_final.def`): RH_TAP 232 (150 taps + 82 endcaps), RH_FILL1/2/4/8 157/175/169/640.

No kit cell is used. The sky130hs tech LEF is used only for its site `unit`, layers and tracks.

## Area, timing

| | |
|---|---|
| die / core | 144.07 × 144.07 µm = 20,756 µm² / 19,333 µm² (41 rows) |
| cell area (std cells incl. taps, excl. fill) | 9,258 µm²; **utilisation 47.9 %** (floorplan CORE_UTILIZATION 40, before taps/ties/buffers) |
| clock | 5.0 ns (`flow/constraint.sdc`, IO delay 20 %) |
| setup worst slack | **+2.41 ns**, TNS 0; period_min 2.59 ns (fmax 387 MHz) at tt_025C_1v80 |
| hold worst slack | +0.68 ns; 0 setup/hold/slew/cap/fanout violations |
| route | 5,830 µm wire, 1,978 vias |

## Taps: distance 20 µm plus RH_TAP end caps

`flow/platform/tapcell.tcl` runs `tapcell -distance $RH_TAP_DISTANCE -tapcell_master RH_TAP
-endcap_master RH_TAP`, with RH_TAP_DISTANCE ?= 20 (set in `flow/config.mk`).
- **Why 20:** sky130hs's 14 gives interior rows about 28 µm between taps. That is less than
  RH_DICE_DFFR_X1 (77 sites) plus a tap (2 sites), which needs 37.92 µm. With 20 the interior pitch
  measured 39.36 µm.
- **Why end caps (measured):** without them, tapcell started interior rows at x0+D and x0+2D
  (taps at 21.12/60.48/… and 40.8/80.16/…). The first ~20 µm of every row were then ~20 µm from any
  tap of the same well. Magic `drc(full)` on that routed block gave **49 LU.2 + 50 LU.3** errors at
  the left edge (x ≈ 4.7-5.9 µm).
- **Result with end caps:** Magic drc(full) on the flattened routed block reports **0 errors**,
  LU.2/LU.3 included.

## DRC results (final run)

| check | result |
|---|---|
| TritonRoute (`5_route_drc.rpt`, last iteration) | **0 violations** |
| Magic 8.3.629 `drc(full)`, `6_final.gds` read, flattened (`work/magic/drc.tcl`, GDS/TOP) | **errors 0** (8.7 s) |
| KLayout `sky130A_mr.drc` `feol=1 beol=1 offgrid=1` on `6_final.gds` with top-level pin shapes copied /16→/20 (`flow/pins16to20.py`, 23 shapes) | **0 items** (9.2 s) |
| OpenROAD antenna check after detailed routing (`flow/check.py`, pass mark since 2026-12-17) | **0 net, 0 pin violations**. Global routing found 1 (`clk`, met4 side-area ratio 493.6 > 400 at `clkbuf_0_clk/A` before RH_DIODE existed); `repair_antennas` placed one RH_DIODE (`ANTENNA_1` on `clk`, `GRT-0015 Inserted 1 diodes`), the merged GDS with it Magic- and KLayout-clean. Neither DRC deck checks antenna rules |

## Step times (clean run, ORFS elapsed per step, s)

synth 0 · floorplan/tap/pdn 0 · global place 0 · detailed place 0 · CTS 1 · global route 17 ·
**detailed route 136** · fill 0 · GDS merge 1 · report 1 (ORFS total 156 s).
Magic DRC 8.7 s and KLayout DRC 9.2 s. `make -C flow check` took 3 min 19 s wall end to end.

## Findings

1. **RH_MAJ3D_X1 cannot be routed cleanly, so the block leaves it out and uses RH_MAJ3_X1 in every lane.**
   - **DIS pin:** with MAJ3D as the lane-2 voter and DIS wired to the OR tree, detailed routing
     never converged. The stock run was still at 57 violations when I stopped it (it had gone up
     again from 31). With 2-site padding around MAJ3D it was at 18 after 11 iterations, and with
     3-site padding around all MAJ3 cells and 35 % utilisation at 24; I stopped both there. Every violation was on a `dis[*]`
     net: met1 shorts to VDD or to other nets, and same-net met1 spacing. In a 4-cell test (3 DFF + 1
     MAJ3D) the router still left 2 violations: the DIS route ran on met1 through the cell's OBS bar
     at x 8.29-8.43. The DIS met1 sits in a met1 room walled in by OBS (the bars at x≈1.8/2.7 and
     8.29-8.43, and the bands at y≤0.67 and y≥2.36).
   - **DIS pin with `MIN_ROUTING_LAYER=met2`:** 1 violation was left. The L1M1 access via at
     (7.44, 2.775) had a met1 pad within 0.14 µm of DIS's own met1 pin shape (6.955-7.245 ×
     2.29-2.52).
   - **X pin:** with DIS left open, Magic found **16 mcon.2** errors, in 4 MAJ3D instances. Each one
     is the router's mcon on the X li1 pin at (0.24, 0.925), 0.086 µm from the cell's own mcon at
     about (0.395-0.565, 0.62-0.79). The router had reported 0, because the LEF shows no cut (mcon)
     shapes.
   - **What it asks of the library:** arleq `pin-access` passes both pins today. It should also
     check mcon-to-mcon spacing against the cell's internal cuts, and spacing to the pin's own
     non-touching met1. The LEF could carry mcon OBS.
2. **sky130hs KLayout layer map versus KLayout 0.30.8:** the DEF routing came out on invented
   layers (met1 → 3/0, met2 → 5/0, …). This KLayout names shapes `met1` / `met2.PIN`, while the map
   only knows `met1.drawing` / `met2.pin`. A stock sky130hs run would hit the same thing, since the
   lyt is copied unchanged apart from LEF paths. `flow/platform/lyt_map.py` writes
   `build/flow/platform/arleq_rh/arleq_rh.lyt` with the bare names added (drawing, and `.PIN` → /16,
   `OUTLINE` → 235/4). Nothing else changes.
3. Magic segfaulted in `drc check` when the unflattened top cell was deleted (`cellname delete`)
   after `flatten`; `work/magic/drc.tcl` keeps it.
4. The tap distance is the template's (`tech/template.yaml` `tap.flow_distance: 20`), which
   flow/Makefile passes to ORFS.

## Files

`flow/Makefile`, `flow/config.mk`, `flow/constraint.sdc`, `flow/rh_tmr_chain.v`,
`flow/tb_rh_tmr_chain.v`, `flow/check.py`, `flow/pins16to20.py` (Magic DRC: `work/magic/drc.tcl` with GDS/TOP),
`flow/platform/{config.mk,tapcell.tcl,cells_latch_rh.v,cells_clkgate_rh.v,lyt_map.py}`.
Everything else is built under `build/flow/`. The platform directory there symlinks our LEF, tt
Liberty and merged GDS, plus sky130hs's tlef, tracks, RC, PDN and fill files.
