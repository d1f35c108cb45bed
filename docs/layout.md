# The drawn ring

`layout/ring.py` draws `cells/ring.spice` (the ring core, RUN clamp and inverter, 14 band units,
16 vernier sub-units with their gate inverters, output buffer) with klayout.db on SKY130's GDS
layers, and writes `build/layout/ring.gds` (not committed). `make layout` runs it; `make
layout-png` also redraws `docs/img/ring_layout.png`. Its own sign-off is `signoff/ring.toml` (kind
analog); every bench of `signoff/secal.toml` simulates the same layout extracted for capacitance
(`parasitics = "c"`).

![layout](img/ring_layout.png)

`make layout-png` (`python3 layout/ring.py --gds build/layout/ring.gds --png
docs/img/ring_layout.png`): 85.1 x 60.1 um. The names of the inner nets (li and met3 labels) are
hidden in the picture.

## Floorplan

| region | y (um) | holds |
|---|---|---|
| VDD rail | 0 to 0.6 | n-tap strip of the main n-well, met1 rail (pin VDD) |
| PMOS row | 1.2 to 5.2 | every core PMOS, diffusion tops aligned at 5.2, gate bars and contacts toward the channel; VR rail (met2, pin VR) over the sources |
| channel | 5.75 to 9.4 | eight met2 tracks 0.22 um apart (pitch 0.48): the eight stage nodes; RUN and runb on the left, b1, b2 and CK on the right reuse tracks 0 to 2, where no node runs |
| NMOS row | 9.9 to 13.9 | every core NMOS, diffusion bottoms aligned at 9.89, gate bars toward the channel; each node's met2 jog at 13.6 |
| VSS rail | 14.2 to 14.8 | p-tap strip, met1 rail (pin VSS) |
| vernier rows | 15.5 to 21.4 | two rows a column, 3.2 um apart |
| band rows | 21.9 to 58.3 | the band units at a 9.4 um pitch, four rows over stages 0 and 1, three over stages 2 and 3 |
| top edge | 58.8 to 59.5 | the VDD run to the strips (met4); pins BAND_T13..0 and BAND_V15..0 on met2 |

Along x: the RUN inverter (XMIP in its own VDD n-well) and XMRP (in its own n-well tied to VR, 1.3
um from each VDD n-well, joined by a met2 VDD bridge over its tap) left of stage 0; stages 0 to 3
at a 17.8 um pitch; XMRN in stage 0's free middle, B1 and the dummy D1 in stage 3's, B2 and B3
(pin CK on met2) right of stage 3. No ring node runs outside the stages it joins. In each stage the
true half (p_k) is on the left and the complement half (n_k) mirrored on the right; each
inverter's PMOS and NMOS drains share one vertical met1 line and its gates another.

## Columns and strips

Above each stage stand p_k's plates on the left, the stage's gate strip in the middle and n_k's
plates on the right. A band unit is eight copies of the one MIM sub-unit cell (`ring_mim_unit`:
capm 1.35 x 1.35 um, 3 x 3 via3, met4 pad) in 2 x 4 on one met3 bottom plate (3.82 x 8.2 um), which
is its net `cb<i><p|n><k>`. A vernier sub-unit is the same cell on a plate of its own (1.63 um
square, net `cbv<j>`), so the 16 sub-units and a band unit's 8 are the same drawn capacitor. Every
top plate is VSS: met4 rows over each plate join a met4 line over the column (x 3.6 um from the
stage's edge, over both plate sizes), which drops to the VSS rail through one stack at y 14.0.

The strip has one row for each row of plates, two vernier rows at the bottom and the band units
above them. In a row the NMOS devices lie 0.7 um below the PMOS devices, whose n-well spans the
row. A band unit's transmission gate is two NMOS fingers (2 x 2.0 um, low-Vt) under two PMOS
fingers (2 x 1.5 um) in the same three diffusion columns: a cb column toward the plate, the node
column in the middle and a second cb column inward. Both fingers share the node column, so the
node sees half of the junction that one finger of the full width would put on it. A vernier
sub-unit's gate is one NMOS finger (0.42 um, low-Vt) under one PMOS finger (0.42 um) in two
columns, cb toward the plate and the node inward. One li strap runs up each cb column across both
devices, an li bar between the NMOS and the PMOS joins the two cb columns under the node line, and
its contact 0.35 um out from the outer cb column carries the via stack onto the plate's met3 tab.
Every gate is 0.15 um long. The NMOS gates reach down to a poly bar (nband) and the PMOS gates up
to a poly bar (pband); in a band row both bars span the strip and serve both gates, and in a
vernier row each half has its own pair.

The low-Vt NMOS lie in an LVTN box of their own, 0.18 um round their gates (lvtn.4b), which ends
0.52 um below the standard-Vt PMOS gates of the row and more than 1 um from the inverters' gates.

Each bit's two inverters (0.42/0.15, both on VR) are one NMOS pair under one PMOS pair that share
their source column, at the bottom of the row's NMOS and the top of its PMOS. The first gate
(BAND) takes its contact on the pair's inner side 0.35 um under the PMOS, where met1 reaches the
bit's BAND line. The first drain (nband) runs in li down to the nband bar, which the second gate
joins, and the second drain (pband) up to the pband bar. The sources run in met1 to a VSS stack
under the NMOS and a VR stack beside the PMOS (in a vernier row over it). Because the pair shares
one source diffusion, the schematic gives each of its devices half of it (as 0.0609, ps 0.71).
A band row holds its bit's pair in the middle of the strip, with the p-tap left of the NMOS and
the n-tap right of the pair at the foot of the PMOS row. A vernier row holds p_k's sub-unit's
pair on the left and n_k's on the right, with the p-tap and, above it, the n-tap between them.

Across a strip (x from the stage's edge for the p half; the n half mirrors it about 8.9 um):

| x (um) | holds |
|---|---|
| 1.3 to 5.12 | p_k's band plates; vernier plates at 3.3 to 4.93 |
| 5.50 to 6.67 | p_k's band gates (cb columns 5.645 and 6.525, node column 6.085); vernier gates 5.50 to 6.23 |
| 6.085 | p_k's node line (met1) |
| 6.7 to 7.96 | four BAND lines (met2, pitch 0.42) |
| 6.9 to 8.07 | in a vernier row, p_k's sub-unit's inverter pair |
| 7.5 to 8.0 | in a band row, the p-tap |
| 8.315 to 9.485 | in a band row, the bit's inverter pair |
| 8.43 to 8.93 | in a vernier row, the p-tap |
| 8.68 | VSS line (met3) |
| 8.79 to 9.29 | in a vernier row, the n-tap |
| 9.04 | VDD line (met2, 0.14 um) |
| 9.4 | VR line (met3) |
| 9.8 to 10.3 | in a band row, the n-tap |
| 9.84 to 11.1 | four BAND lines (met2) |
| 10.0 to 11.17 | in a vernier row, n_k's sub-unit's inverter pair |
| 11.715 | n_k's node line (met1) |
| 12.68 to 16.5 | n_k's band plates; vernier plates at 12.87 to 14.5 |

The VSS line rises from the core's VSS rail and the VR line from the VR rail across the core. VDD,
which only the n-taps need, comes down each strip's VDD line from a met4 run that rises from the
VDD bridge left of stage 0 (x 8.75 um, between the RUN inverter's and XMRP's wells, where only RUN
and runb cross) and runs along the top edge. The BAND_V lines of the p node run on the left and
those of the n node on the right, next to the supplies. The band units' BAND_T lines take the
outer slots, the top unit's nearest the left node line, the next one nearest the right node line,
and so on. A line then runs beside a node line only from its own row to the top row, so the
longest lines (the vernier's, from the bottom rows) are the farthest from the nodes.

## Why the nodes are short

- A node carries no plate. Each MIM lies between VSS and its cb, behind the gate, so an off unit
  leaves on the node only its gate's node-side junctions and overlaps (in the schematic) and the
  wiring between the gate's columns (0.70 fF for a band unit, 0.11 to 0.12 fF for a sub-unit). An off
  plate keeps its voltage on its MIM.
- A node reaches its gates by one met1 line straight up its strip, over the node-side columns of
  its gates, so the node-side diffusion has no metal of its own. The line is 0.17 um wide between
  the gates and 0.23 um over their contacts. From its latch drain it takes 3.6 um of met1 over the
  NMOS row, a 1.9 um met2 jog under the VSS rail and 1.5 um of met2 over it. From the jog to its
  top gate the route is 41.1 um long over stages 0 and 1 and 31.7 um over stages 2 and 3.
- A band gate's two fingers share its node column, so an off unit leaves on the node 0.58 um2 of
  NMOS and 0.435 um2 of PMOS drain where one finger of each would leave 1.16 and 0.87. Drawn so, the
  extracted ring's ss top (band 15, u 255) is 945.1 MHz (`osc.py --corner ss --point 15 255
  --f-guess 1500 --drawn build/extracted/ring.spice`).
- p_k and n_k (in anti-phase) run 5.6 um apart, with only static nets between them, and no other
  node runs in a strip. A band bit's inverter pair stands 2.2 um from either node line.
- One supply line crosses the core at each stage: VR, on met3. Every line that crosses the
  core's tracks loads the nodes whose tracks it crosses: a second one on met4 right over the
  first adds 0.04 to 0.11 fF to each node, and a met4 run along the top of the NMOS row 0.05 to
  0.12 fF (Magic's extraction of each piece cut from the rest). VDD therefore comes round the
  edges. A met2 line up the strip's middle costs the nodes 0.04 to 0.05 fF, and the strip has
  only the three lines that its VSS, VR and VDD need.
- The rows' n-wells each have their own n-tap on the VDD line. A spine of n-well from the core's
  well would need no VDD line, but it leaves the strip's PMOS more than 15 um from an n-tap
  (Magic's LU.3), and a well tied through 50 um of n-well does not hold their bodies.
- In the core the tracks lie in the order of the nodes' phases (p0 n1 p2 n3 n0 p1 n2 p3; p_k lags
  p_(k-1) by 225 degrees), so neighbours swing 45 degrees apart and no node runs beside its
  complement.

## Results

`signoff run signoff/ring.toml -j 1` (build/signoff/ring/report.json,
build/signoff/ring/spec/values.csv):

| check | result |
|---|---|
| DRC, the kit's KLayout deck (`sky130A_mr.drc`, feol, beol, offgrid) | 0 |
| DRC, Magic's full rules (`drc(full)`) | 0 |
| LVS (Magic, Netgen, signoff's compare) | match (296 devices and 35 ports) |
| ring.area_um2 | 5111.3 |
| ring.wiring_fF (every extracted capacitor) | 668.7 |
| ring_ceiling, f_vdd_mhz (>= 800) | tt 1375.8, ss 1071.5, ff 1745.0 |
| fault `band_plate_via` | caught by `lvs:ring` |

The drawn junctions (ad, as, pd, ps) of every device equal the schematic's: a device of several
fingers counts each shared diffusion once, and a bit's two inverters take half of their shared
source each. Magic gives each finger of a band gate half of the shared node column, so the two
fingers' sum is the schematic's one device (NMOS ad 0.58, pd 4.58; PMOS ad 0.435, pd 3.58).
The extraction carries every net name of the schematic, `nband_*` and `pband_*` among them.

Extracted capacitance of the stage nodes in fF (sum of every capacitor on the node, `signoff
extract signoff/ring.toml ring`, build/extracted/ring.spice):

| node | total | VSS | VR | VDD | other nodes | plates (cb, cbv) | BAND, nband, pband |
|---|---|---|---|---|---|---|---|
| p0 | 17.8 | 6.6 | 2.6 | 1.1 | 3.0 | 3.0 | 1.1 |
| n0 | 23.5 | 6.4 | 3.8 | 0.8 | 7.5 | 3.0 | 1.2 |
| p1 | 17.9 | 5.8 | 2.3 | 0.8 | 5.0 | 3.0 | 1.1 |
| n1 | 19.3 | 5.9 | 2.8 | 1.2 | 5.1 | 3.0 | 1.2 |
| p2 | 16.9 | 5.2 | 2.3 | 0.8 | 5.5 | 2.3 | 0.9 |
| n2 | 18.3 | 5.4 | 2.5 | 0.7 | 6.2 | 2.3 | 0.9 |
| p3 | 21.8 | 7.3 | 2.5 | 0.9 | 7.4 | 2.3 | 0.9 |
| n3 | 25.7 | 6.3 | 2.7 | 0.9 | 11.1 | 2.3 | 0.9 |

The rest (runb, RUN, b1, d1) is under 1.6 fF. The diffusion junctions are not in these figures:
they are the devices' own (ad, as, pd, ps). Most of each node's load is the core's: VR, the
tracks and their neighbours (n3, n0 and p3 most, the tracks that close the ring). A band row adds
about 0.9 fF to its node (p0 against p2), 0.70 fF of it between the node column and the two cb
columns. Each band unit's plate has 4.3 fF to VSS (4.1 to 4.6) beside its 36 fF MIM, mostly the met4
over it, and each vernier sub-unit's plate 0.65 fF (0.58 to 0.74) beside its 4.5 fF, which is a
larger share than a band unit's eighth (0.54 fF). Both count only while the gate is on, so they
lower the bottom, enlarge the band step and change the vernier's ratio and swap, which the
oscillator bench on the extracted ring (signoff/secal.toml) measures.

`python3 benches/measure/osc.py --corner C --drawn build/extracted/ring.spice` (the sweep's DCR
and deck, CK loaded by 116 fF; bare = cells/ring.spice without wire loads):

| corner | top: band 15, u 255, bare / extracted (MHz) | drawn_factor_top | bottom: band 0, u 0, bare / extracted (MHz) | drawn_factor_bottom |
|---|---|---|---|---|
| ss | 1362.59 / 945.06 | 0.694 | 227.19 / 196.15 | 0.863 |
| tt | 1807.04 / 1236.83 | 0.684 | 347.90 / 292.21 | 0.840 |
| ff | 2340.76 / 1578.39 | 0.674 | 527.24 / 428.34 | 0.812 |

- F5 and R6, the top: the ss top keeps 0.694 of the bare ring (F5: >= 0.62) and runs at 945 MHz
  extracted (R6: >= 880 MHz).
- R6, the bottom: band 0 at u 0 extracted at ff is 428.3 MHz, within 455 MHz. An on gate, driven
  0..VR, passes less of its MIM to the node than one driven 0..VDD, and that sets the bare bottom.
  The extraction is capacitance only: the li that joins each gate's cb columns to its contact
  (about 5 squares, under 0.1 kohm) is not in it, and it can only raise the bottom a little.

The period against the band at u 128 at tt, `python3 benches/measure/osc.py --corner tt --point B
128 --f-guess F`, on the bare ring and with `--drawn build/extracted/ring.spice` on the extracted
one (F the result rounded to 1 MHz, since it sets the time step):

| band | bare (ps) | extracted (ps) |
|---|---|---|
| 0 | 2506.6 | 2982.2 |
| 4 | 1962.6 | 2385.2 |
| 8 | 1422.7 | 1792.9 |
| 12 | 907.2 | 1225.6 |
| 14 | 676.0 | 964.3 |
| 15 | 579.8 | 848.2 |

| step per band (ps) | bare | extracted |
|---|---|---|
| bands 0 to 4 | 136.0 | 149.3 |
| 4 to 8 | 135.0 | 148.1 |
| 8 to 12 | 128.9 | 141.8 |
| 12 to 14 | 115.6 | 130.7 |
| 14 to 15 (the vernier's 16 sub-units) | 96.2 | 116.1 |

The step at the top keeps 0.78 of the step at the bottom on the extracted ring and 0.71 on the
bare one. The extracted ring's edges are slower, and behind a gate of a given strength a slower
edge sees more of the capacitor.

The switches' stress on the extracted ring, `python3 benches/measure/stress.py --corner C --drawn
build/extracted/ring.spice --schematic cells/ring.spice --jobs 1` (limit 1.95 V):

| corner | switch_v_max (V) | worst | case |
|---|---|---|---|
| ss | 1.700 | XSV5N, Vgd | top_prop |
| tt | 1.793 | XSV5N, Vgd | top_prop |
| ff | 1.885 | XSV13N, Vgd | top_prop |

## Planted fault

The fault `band_plate_via` (`tests/faults/band_plate_via.patch`) stops every band unit's cb stack
at met2, so the via2 under each band plate's met3 tab is missing. The 28 band plates then float,
cut from their gates. The drawing stays clean in both DRC decks (checked once on the patched GDS),
so LVS is the check that must catch it. Its entry in `signoff/ring.toml` draws the GDS again from
the patched script (`make layout`) and expects `lvs:ring` to fail. It does: 179 nets in the layout
against 151 in the schematic, with the band plates among the unmatched nets.
