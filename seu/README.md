# seu/ — single-event critical-charge sweeps (issue 7)

```sh
make -C seu check      # CI gate: DICE, GG, Quatro latches and the voters, tt + ss (a few minutes on 2 cores)
make -C seu sweep      # full bisection -> reports/seu.md, build/seu/<CELL>.png, build/seu/sweep.json
python3 -m unittest discover -s seu     # node identification by connectivity
```

`seu.py` writes one ngspice deck per cell and corner, each in its own folder with its own `.spiceinit`
(`build/seu/decks/<CELL>.<corner>.<mode>/`, log beside it; `set num_threads=1`) and runs
it with `ngspice -b`; the models load once and the `.control` block walks every case and bisects
inside ngspice (`alter` of the strike sources, `destroy all` after each run).

- **Netlist**: `build/pex/<CELL>.spice` (Magic with parasitics) when the layout exists, else
  `build/xschem/<CELL>.spice`; the Makefile builds whichever applies. The kit's
  `sky130_fd_sc_hd__dlxtp_1` is read from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/`
  where it lies. The cell is inlined into the testbench, port names are the top nets.
- **Storage nodes**: DICE rings are found by connectivity (node n: a pfet to VPWR gated by n-1,
  an nfet to VGND gated by n+1); node 1 is the ring node that drives Q (X1, S1), or for the
  master the predecessor of the node that drives MB (M2). The report says whether the net names
  equal the labels or were found by connectivity. dlxtp_1: `a_560_47#` (= D) and `a_713_21#`.
  Voters (RH_MAJ3_X1, RH_MAJ3_X2, RH_MAJ3D_X1): the outputs (X; X and DIS), each at every level it
  is driven to: inputs all v (`static`: X = v, DIS = 0) and, for RH_MAJ3D_X1, A = B = v, C = !v
  (`split`: X = v, DIS = 1). 5 fF on every output.
  Guard-gate latch RH_GG_DLATCH_X1 (`find_gg`): S = the gate net of the Q inverter (the
  C-element output), A = the other inverter output gated by S, D1 and B = the outputs of the
  two stacked inverters A -> D1 -> B; single nodes only (one loop, no pairs), checked at its
  `stated.yaml` charge like the DICE cells.
- **State**: for 0.1 ns a 10 mS pull presets every storage node to the state (then exactly off),
  the inputs then drive the cell as in use: latches opaque from 0.5 ns; flops `master` (CLK rises
  at 0.5 ns and stays high) and `slave` (CLK pulse 0.4..0.9 ns, then low); D moves to the opposite
  value once it can no longer write. One extra "write" run per state presets the opposite state
  and checks that the cell's own write path takes it to the state.
- **Strike**: `EXP(0 I0 td 10p td 150p)` (both delays absolute = td, so
  I(t) = I0 (e^(-t/150p) - e^(-t/10p)), integral I0 * 140 ps), from VPB into a node stored at 0,
  out of a node stored at 1 to VNB, with a 0 V ammeter in series. Every run checks the
  `meas tran INTEG` of the ammeter against the request (1 % or 0.05 fC), the struck nodes' levels
  10 ps before the strike and the output before the strike.
- **Flip**: output beyond VDD/2 from the stored value 1 ns after the strike (voters: any excursion
  of the struck output through VDD/2 between strike and check). Bisection to 0.1 fC in 0..500 fC.
- **check**: single-node strike at `stated.yaml: single_node_fc` on every node, state, phase,
  corner: no flip; strike on each sensitive pair (1,3), (2,4) of the ring that holds in that
  phase at 500 fC: flips. Voters: every output, driven level and corner struck at
  `stated.yaml: voter_output_fc` (per output): no excursion through VDD/2 (12 strikes and 6 write runs per corner). `SEU_NETDIR=dir` takes netlists from `dir` first (experiments).
