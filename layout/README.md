# Layout generator

`gen.py` writes every `.mag` of ARLEQ_RH_SKY130A from `cells.yaml` and `../tech/template.yaml`;
`arrays.py` writes the test library (cells between taps, the abutment array, the tap-pitch array).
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

Measured: RH_MAJ3_X1 9 sites (hs maj3_1: 8), RH_MAJ3_X2 10 sites (hs maj3_2: 10); both Magic
`drc(full)` and KLayout clean between taps and in the abutment array, LVS "match uniquely".
`python3 layout/gen.py` writes all cells in about 20 s.

## Still open (issue 6)

- RH_MAJ3D_X1 (MAJ3 + NOR3 + AOI31 for DIS) does not route yet with the islands tried (input B must
  cross three islands); the DICE, Quatro and guard-gate latches and the DICE flip-flops are not drawn.
- The router is greedy per net with order shuffles; a negotiated-congestion loop (rip-up and reroute)
  would route denser cells. Series stacks need a local dummy contact (0.43/0.48 pitch) where a pad goes.
