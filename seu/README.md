# seu/ — single-event critical-charge sweeps (issue 7)

```sh
make -C seu check      # CI gate: DICE cells, tt + ss (a few minutes on 2 cores)
make -C seu sweep      # full bisection -> reports/seu.md, build/seu/<CELL>.png, build/seu/sweep.json
python3 -m unittest discover -s seu     # node identification by connectivity
```

`seu.py` writes one ngspice deck per cell and corner (`build/seu/decks/`, log beside it) and runs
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
  MAJ3: the output X.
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
- **Flip**: output beyond VDD/2 from the stored value 2 ns after the strike (voters: any excursion
  through VDD/2 between strike and check). Bisection to 0.1 fC in 0..500 fC.
- **check**: single-node strike at `stated.yaml: single_node_fc` on every node, state, phase,
  corner: no flip; strike on each sensitive pair (1,3), (2,4) of the ring that holds in that
  phase at 500 fC: flips. `SEU_NETDIR=dir` takes netlists from `dir` first (experiments).
