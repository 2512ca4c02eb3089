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

## What it cannot draw yet: the hardened cells (issue 6)

Measured while trying MAJ3 and the DICE latch on paper against the rules above:

1. **One pad lane.** Poly pads are 0.27 x 0.33 (licon.8/8a); two pads on neighbouring gates (0.43 pitch
   with a contact between) are 0.16 apart, below poly.2 (0.21). Complex gates (MAJ3's mirror network,
   the DICE ring with split n/p gates) need pads on neighbouring gates, so they need a second pad row.
2. **The implant boundary caps pad rows.** licon.9 keeps poly contacts 0.11 from psdm. With psdm fixed
   above y = 1.59, every pad must sit below 1.48, which leaves room for one row only. A second row needs the
   boundary near y = 1.80 (then row cells keep Wp <= 1.125, which they already do except BUF_X4's first
   stage) and complex cells Wn = 0.42, Wp <= 1.10, with pad rows at pc y 0.97–1.14 and 1.51–1.68.
   Only the upper row then holds a met1 track (1.665), so input pins must reach it.
3. **Nets that cross.** MAJ3's internal nodes (z, z', MN) and the DICE nodes cross each other; with li1
   lanes alone they block every pad row. They need an intra-cell met1 router (a small Lee router over
   the met1 tracks, mcon on strips and pad islands), with its met1 written as OBS.
4. Series stacks (0.36 gate pitch) leave no room for a pad on either gate; descriptions need a local
   dummy contact (0.43 pitch) where a pad must go.

Plan: template v2 (implant boundary 1.80, two pad rows for complex cells as a second zone set), a
pad-row assignment per gate in `cells.yaml` ("track assignments"), the lane search generalised to two
rows plus li1 links between them, and a met1 maze router for what remains. The row cells keep the
single-lane style.
