# The drawn ring

`layout/ring.py` draws `cells/ring.spice` (the ring core, RUN clamp and inverter, 14 band units,
16 vernier sub-units, output buffer) with klayout.db on SKY130's GDS layers, and writes
`build/layout/ring.gds` (not committed). `make layout` runs it; `make layout-png` also redraws
`docs/img/ring_layout.png`. Its own sign-off is `signoff/ring.toml` (kind analog); every bench of
`signoff/secal.toml` simulates the same layout extracted for capacitance (`parasitics = "c"`).

![layout](img/ring_layout.png)

`make layout-png` (`python3 layout/ring.py --png docs/img/ring_layout.png`): 93.4 x 67.5 um.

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

Along x: the RUN clamp (XMRP in its own n-well tied to VR, XMRN) and the RUN inverter at the left,
stages 0 to 3 at a 17.8 um pitch, the buffer (B1, dummy D1, B2, B3; pin CK on met2) at the right.
In each stage the true half (p_k) is on the left and the complement half (n_k) mirrored on the
right; each inverter's PMOS and NMOS drains share one vertical met1 line and its gates another.

A column: band units stacked at a 10.8 um pitch, stage k holding units k, k+4, k+8 and (stages 0
and 1) k+12; right above its own units, the node's two vernier sub-units, each straight under the
node's met4 spine (so the spine crosses no bare field and ends on the last sub-unit's pad). A band
unit is eight copies of the one MIM sub-unit cell (`ring_mim_unit`: capm 1.6 x 1.6 um, 3 x 3
via3, met4 pad) in 2 x 4 on one met3 bottom plate
(4.32 x 9.2 um); a vernier sub-unit is the same cell on a plate of its own (1.88 um square), so the
16 sub-units and a band unit's 8 are the same drawn capacitor. Under each plate its 200 kohm
bleeder is snaked in six xhigh-poly legs (centreline 36.75 um, which Magic extracts as l = 35:
it takes one width off each bend). The strip between a stage's two columns holds, per unit, one
2-finger PMOS (p-plate drain, VDD source, n-plate drain, the two w = 4 switches of BAND_T<i> with
one gate), an n-tap, and the four vernier switches (w = 0.5, two 2-finger pairs with separate
gates); the BAND lines run up the strip in met2, the strip's VDD line in met3 down into the core.
The switch drains and both bleeder contacts carry met1 only where the plate's met1 strap lands
(0.6 um; the li strap carries the rest of the 4 um drain and the 2 um contact), and so do the RUN
clamps' drains (static), at their track end. The VSS lines between the columns end at the top
bleeder's strap.

## Why the nodes are short

- The stage node's capacitors are straight above its own devices: the node leaves its drain line
  through one stacked via (met1 to met4) on its track and rises as one met4 spine over its column;
  the capacitors' top plates (capm, met4 pads) are the node, so the met4 crosses only its own
  plates (whose coupling is in parallel with the MIM) and the 1.6 um gaps between them.
- The bottom plates (cb) are local: switch drain, bleeder contact and plate tab meet in one via
  stack beside the plate, so an off unit carries only its plate's fringe and the switch's metal;
  the switch's drain metal stops at the strap, so it does not run 4 um beside the VDD source's.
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
| ring.area_um2 | 6299.8 |
| ring.wiring_fF (every extracted capacitor) | 542.0 |
| ring_ceiling, f_vdd_mhz (>= 800) | tt 1307.2, ss 1018.4, ff 1662.2 |

Extracted capacitance of the stage nodes (sum of every capacitor on the node, `signoff extract
signoff/ring.toml ring`, build/extracted/ring.spice): 26.2 to 36.0 fF, of which 11.2 (stages 2, 3)
or 15.0 fF (stages 0, 1) to the node's own bottom plates (in parallel with the MIM), 4.7 to 7.5 fF
to VSS (substrate), 2.1 to 3.3 fF to VR, 3.3 to 11.1 fF to other nodes (n3, p3 and n0 most: the
tracks that close the ring run beside the others). Each band unit's bottom plate has 1.9 fF to
VSS and 0.7 fF to VDD (2.3 and 1.0 in the first round), which an off unit puts in series with its
MIM.

`python3 benches/measure/osc.py --corner C --drawn build/extracted/ring.spice` (the sweep's DCR
and deck, CK loaded by 120 fF; bare = cells/ring.spice without wire loads):

| corner | top: band 15, u 255, bare / extracted (MHz) | drawn_factor_top | bottom: band 0, u 0, bare / extracted (MHz) | drawn_factor_bottom |
|---|---|---|---|---|
| ss | 1417.98 / 896.48 | 0.632 | 211.44 / 188.10 | 0.890 |
| tt | 1887.39 / 1173.13 | 0.622 | 326.54 / 283.80 | 0.869 |
| ff | 2459.36 / 1501.30 | 0.610 | 506.51 / 426.22 | 0.842 |

- F5 and R6, the top: the ss top keeps 0.632 of the bare ring (F5: >= 0.62) and runs at 896 MHz
  extracted (R6: >= 880 MHz).
- R6, the bottom: band 0 at u 0 extracted at ff is 426.2 MHz, within 455 MHz. The extraction is
  capacitance only: the li that now carries the switch drains (about 0.1 kohm beside a switch of
  about 1 kohm) is not in it, and it can only raise the bottom a little (an on capacitor behind
  more resistance loads the node less).

How the top got there, each step measured at the ss top (band 15, u 255; bare 1417.98 MHz) with
`python3 layout/ring.py`, `signoff extract signoff/ring.toml ring` and the drawn ring in the same
point of `benches/measure/osc.py` (the factor's deck):

| step | extracted MHz | factor |
|---|---|---|
| first round, on the 14-unit netlist (unit 14 removed) | 852.0 | 0.601 |
| eight tracks (RUN, runb, b1, b2, CK on node tracks free at the ends): channel 1 um lower | 857.4 | 0.605 |
| tracks 0.48 um apart (0.62) from y 5.75 (6.0): channel 1.2 um lower | 862.1 | 0.608 |
| switch drains: met1 only at the strap | 878.2 | 0.619 |
| bleeder contacts: met1 only at the strap | 882.9 | 0.623 |
| vernier rows right above each column's units, under the spine; spines and VSS lines shortened | 891.0 | 0.628 |
| RUN clamps' drains: met1 only at the track end | 893.4 | 0.630 |
| stage pitch 17.8 um (18.2) | 895.1 | 0.631 |

Tried and not kept: track pitch 0.42 um (893.8 MHz, no gain over 0.48) and 0.56 um (891.7); stage
pitch 17.4 um (895.4 MHz, no gain over 17.8, less room in the strip); the tracks' cyclic phase
order turned so that the long tracks run least beside others (n0 p1 n2 p3 p0 n1 p2 n3: 75 um of
neighbouring runs against 103): 894.4 MHz, no gain (the tracks' crossings with the drain, gate and
spine lines weigh as much as their side-by-side runs).

Not tried: the stages in two rows (the ring's closing tracks, n3 and p3 from stage 3 back to stage 0,
and the tracks beside them carry the largest node-to-node capacitance; in one row any order of the
four stages has the same total track length, about twice the row's span, so folding the order
alone gains nothing; the eight node tracks now total 285 um, and at about 0.085 fF/um to ground
and neighbours, halving them would take about 1.4 fF off each node, some 3 % at the top); BAND lines on met5 over the strip (a narrower strip, a shorter plate-to-switch
strap); the 1.6 um gap between columns cut to the 1.2 um that the MIM rules allow; node tracks
over the device rows (the channel is now 3.7 um high, from 5.8).
