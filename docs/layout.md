# The drawn ring

`layout/ring.py` draws `cells/ring.spice` (the ring core, RUN clamp and inverter, 14 band units,
16 vernier sub-units, output buffer) with klayout.db on SKY130's GDS layers, and writes
`build/layout/ring.gds` (not committed). `make layout` runs it; `make layout-png` also redraws
`docs/img/ring_layout.png`. Its own sign-off is `signoff/ring.toml` (kind analog); every bench of
`signoff/secal.toml` simulates the same layout extracted for capacitance (`parasitics = "c"`).

![layout](img/ring_layout.png)

`make layout-png` (`python3 layout/ring.py --png docs/img/ring_layout.png`): 85.1 x 67.5 um.

## Floorplan

| region | y (um) | holds |
|---|---|---|
| VDD rail | 0 to 0.6 | n-tap strip of the main n-well, met1 rail (pin VDD) |
| PMOS row | 1.2 to 5.2 | every PMOS, diffusion tops aligned at 5.2, gate bars and contacts toward the channel; VR rail (met2, pin VR) over the sources |
| channel | 5.75 to 9.4 | eight met2 tracks 0.22 um apart (pitch 0.48): the eight stage nodes; RUN and runb on the left, b1, b2 and CK on the right reuse tracks 0 to 2, where no node runs |
| NMOS row | 9.9 to 13.9 | every NMOS, diffusion bottoms aligned at 9.89, gate bars toward the channel |
| VSS rail | 14.2 to 14.8 | p-tap strip, met1 rail (pin VSS) |
| columns | 15.5 to 65.7 | above each stage: p_k's capacitors, the switch strip, n_k's capacitors |
| pins | top edge | BAND_T13..0, BAND_V15..0 on met2 |

Along x: the RUN inverter (XMIP in its own VDD n-well) and XMRP (in its own n-well tied to VR, 1.3
um from each VDD n-well, joined by a met2 VDD bridge over its tap) left of stage 0; stages 0 to 3
at a 17.8 um pitch; XMRN in stage 0's free middle (between its two halves), B1 and the dummy D1 in
stage 3's, B2 and B3 (pin CK on met2) right of stage 3. No ring node runs outside the stages it
joins: n0 starts 1.4 um left of stage 0 (10.4 before), p3 and n3 end inside stage 3.
In each stage the true half (p_k) is on the left and the complement half (n_k) mirrored on the
right; each inverter's PMOS and NMOS drains share one vertical met1 line and its gates another.

A column: band units stacked at a 10.8 um pitch, stage k holding units k, k+4, k+8 and (stages 0 and
1) k+12; right above its own units, the node's two vernier sub-units, each straight under the node's
met4 spine (so the spine crosses no bare field and ends on the last sub-unit's pad). A band unit is
eight copies of the one MIM sub-unit cell (`ring_mim_unit`: capm 1.6 x 1.6 um, 3 x 3 via3, met4 pad)
in 2 x 4 on one met3 bottom plate (4.32 x 9.2 um); a vernier sub-unit is the same cell on a plate of
its own (1.88 um square), so the 16 sub-units and a band unit's 8 are the same drawn capacitor.
Under each plate its 200 kohm bleeder is snaked in six xhigh-poly legs (centreline 36.75 um, which
Magic extracts as l = 35: it takes one width off each bend). Each band unit's switch (w = 4, one
finger) sits right beside its plate in the strip between a stage's two columns, drain toward the
plate: the plate's net is its met3 tab, one via stack on the switch's drain and 0.85 um of met1 to
the bleeder's contact. One n-well spans the strip, tapped on its centre under each unit; the sources
reach the strip's VDD line (met3, on the centre, down into the core) by one met3 bar a unit, whose
via2 keeps 1.34 um from the plate's capm. The eight BAND lines run up the strip's middle in met2
(pitch 0.42), the BAND_V lines outside the BAND_T lines, next to the vernier switches' gate pads.
Each unit's two switches share one met1 gate line across the strip. Each vernier sub-unit's switch
(w = 0.5, one finger) sits beside its plate in the same way, its source reaching a VDD bar of its
row by via1, a met2 jog and via2 (clear of the drain's stack). The switch drains and both bleeder
contacts carry met1 only where the via or the strap lands (0.6 um; the li strap carries the rest of
the 4 um drain and of the 2 um contact), and so do the RUN clamps' drains (static), at their track
end. The VSS lines between the columns end at the top bleeder's strap.

## Why the nodes are short

- The stage node's capacitors are straight above its own devices: the node leaves its drain line
  through one stacked via (met1 to met4) on its track and rises as one met4 spine over its column;
  the capacitors' top plates (capm, met4 pads) are the node, so the met4 crosses only its own
  plates (whose coupling is in parallel with the MIM) and the 1.6 um gaps between them.
- The bottom plates (cb) are local: the switch's drain, the bleeder's contact and the plate's tab
  meet in one via stack beside the plate, so an off unit carries only its plate's fringe and the
  switch's drain; the drain's metal stops at the via, so it does not run 4 um beside the VDD
  source's.
- The tracks lie in the order of the nodes' phases (p0 n1 p2 n3 n0 p1 n2 p3; p_k lags p_(k-1) by
  225 degrees), so neighbours swing 45 degrees apart and no node runs beside its complement.

## Results

`signoff run signoff/ring.toml` (SIGNOFF PASS; build/signoff/ring/report.json,
build/signoff/ring/spec/values.csv):

| check | result |
|---|---|
| DRC, the kit's KLayout deck (`sky130A_mr.drc`, feol, beol, offgrid) | 0 |
| DRC, Magic's full rules (`drc(full)`) | 0 |
| LVS (Magic, Netgen, signoff's compare) | match (160 devices and 35 ports) |
| ring.area_um2 | 5737.3 (6636.7 in the first round) |
| ring.wiring_fF (every extracted capacitor) | 647.3 |
| ring_ceiling, f_vdd_mhz (>= 800) | tt 1340.7, ss 1044.6, ff 1704.2 |

ring.wiring_fF rose from 588.6: the strip's n-well now spans the strip (VDD to VSS 219 fF, from
111) and the BAND lines run over it (BAND to VDD 35 fF, from 12); both are static nets.

Extracted capacitance of the stage nodes (sum of every capacitor on the node, `signoff extract
signoff/ring.toml ring`, build/extracted/ring.spice): 26.2 to 35.3 fF, of which 11.2 (stages 2, 3)
or 14.9 fF (stages 0, 1) to the node's own bottom plates (in parallel with the MIM), 4.4 to 6.9 fF
to VSS (substrate), 2.1 to 3.4 fF to VR, 1.1 to 1.7 fF to VDD, 2.9 to 11.1 fF to other nodes (n3,
n0 and p3 most: the tracks that close the ring run beside the others). Each band unit's bottom
plate has 1.4 fF to VSS and 0.9 fF to VDD (2.3 and 1.0 in the first round), which an off unit puts
in series with its MIM; each vernier sub-unit's, 0.3 and 0.2 fF.

`python3 benches/measure/osc.py --corner C --drawn build/extracted/ring.spice` (the sweep's DCR
and deck, CK loaded by 120 fF; bare = cells/ring.spice without wire loads):

| corner | top: band 15, u 255, bare / extracted (MHz) | drawn_factor_top | bottom: band 0, u 0, bare / extracted (MHz) | drawn_factor_bottom |
|---|---|---|---|---|
| ss | 1417.98 / 919.70 | 0.649 | 211.44 / 188.21 | 0.890 |
| tt | 1887.39 / 1203.49 | 0.638 | 326.54 / 283.99 | 0.870 |
| ff | 2459.36 / 1539.61 | 0.626 | 506.51 / 426.56 | 0.842 |

- F5 and R6, the top: the ss top keeps 0.649 of the bare ring (F5: >= 0.62) and runs at 920 MHz
  extracted (R6: >= 880 MHz).
- R6, the bottom: band 0 at u 0 extracted at ff is 426.6 MHz, within 455 MHz. The extraction is
  capacitance only: the li that now carries the switch drains (about 0.1 kohm beside a switch of
  about 1 kohm) is not in it, and it can only raise the bottom a little (an on capacitor behind
  more resistance loads the node less).

How the top got there, each step measured at the ss top (band 15, u 255; bare 1417.98 MHz) with
`python3 layout/ring.py`, `signoff extract signoff/ring.toml ring` and the drawn ring in the same
point of `benches/measure/osc.py` (the factor's deck):

| step | extracted MHz | factor |
|---|---|---|
| first round, on the 14-unit netlist (unit 14 removed) | 850.7 | 0.600 |
| eight tracks (RUN, runb, b1, b2, CK on node tracks free at the ends): channel 1 um lower | 857.4 | 0.605 |
| tracks 0.48 um apart (0.62) from y 5.75 (6.0): channel 1.2 um lower | 862.1 | 0.608 |
| switch drains: met1 only at the strap | 878.2 | 0.619 |
| bleeder contacts: met1 only at the strap | 882.9 | 0.623 |
| vernier rows right above each column's units, under the spine; spines and VSS lines shortened | 891.0 | 0.628 |
| RUN clamps' drains: met1 only at the track end | 893.4 | 0.630 |
| stage pitch 17.8 um (18.2) | 895.1 | 0.631 |
| XMRP beside stage 0, XMRN in stage 0's middle, B1 and D1 in stage 3's middle | 897.2 | 0.633 |
| each band switch beside its plate, the BAND lines in the strip's middle | 910.4 | 0.642 |
| each vernier switch beside its plate | 918.2 | 0.648 |

These single points were run with a guess of 900 MHz, so a maximum step of 1/50 of 1.11 ns; the
factor's own run (the table above) guesses 1500 MHz and steps finer, and gives 852.04 for the first
row and 919.70 for the last.

The vernier on the drawn ring (ss, u 128, single points as above; ratio = the vernier's period
change over the band step, swap = T(b, 16 off) - T(b + 1, all on) in % of the band step):

| drawing | band 8: ratio, swap | band 13: ratio, swap |
|---|---|---|
| vernier switches on the strip's centre (the commit before the last row) | 0.878, 12.2 % | 0.854, 14.6 % |
| vernier switches beside their plates (now) | 0.924, 7.6 % | 0.905, 9.5 % |

The bare schematic leaves 2 to 5 % (cells/ring.spice); the drawn ring's larger swap is the band
units' plate metal, which the sub-units carry less of. The logic learns the swap; the oscillator
bench on the extracted ring (signoff/secal.toml) measures it.

Tried and not kept: wider gaps beside the n3 and p3 tracks (0.12 to 0.36 um more, channel 0.36 um
higher): 909.9 against 910.5 MHz; track pitch 0.42 um (893.8 MHz, no gain over 0.48) and 0.56 um
(891.7); stage pitch 17.4 um (895.4 MHz, no gain over 17.8, less room in the strip); the tracks'
cyclic phase order turned so that the long tracks run least beside others (n0 p1 n2 p3 p0 n1 p2 n3:
75 um of neighbouring runs against 103): 894.4 MHz, no gain (the tracks' crossings with the drain,
gate and spine lines weigh as much as their side-by-side runs). Track length is worth little here:
the clamp and buffer moves took 24 um off n0, p0, p3 and n3 for 0.24 % (about 0.1 fF an um); the
plates' metal was worth far more (28 off units at the top).

Not tried: the stages in two rows (the ring's closing tracks, n3 and p3 from stage 3 back to
stage 0, and the tracks beside them carry the largest node-to-node capacitance; in one row any
order of the four stages has the same total track length, about twice the row's span, so folding
the order alone gains nothing; the eight node tracks now total about 260 um, and at the 0.01 % an
um that the clamp and buffer moves gave, halving them would gain about 1.3 %); the 1.6 um gap
between columns cut to the 1.2 um that the MIM rules allow; node tracks over the device rows (the
channel is now 3.7 um high, from 5.8); the switches' source metal cut like their drains' (it would
add li resistance to an on switch, which the capacitance-only extraction would not show).

## Planted fault

The fault `band_plate_via` (`tests/faults/band_plate_via.patch`) stops every band switch's drain
stack at met2, so the via2 under each band plate's met3 tab is missing. The 28 band plates then
float, cut from their switches and bleeders. The drawing stays clean in both DRC decks (checked
once on the patched GDS), so LVS is the check that must catch it. Its entry in `signoff/ring.toml`
draws the GDS again from the patched script (`make layout`) and expects `lvs:ring` to fail. It
does: 119 nets in the layout against 91 in the schematic, with the 28 plates and the 28 nets of
switch drain and bleeder unmatched. `signoff run signoff/ring.toml -j 2` with the entry in place
gives SIGNOFF PASS in 49 s, the fault caught by `lvs:ring`.
