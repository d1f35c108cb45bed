# The drawn ring

`layout/ring.py` draws `cells/ring.spice` (the ring core, RUN clamp and inverter, 15 band units,
16 vernier sub-units, output buffer) with klayout.db on SKY130's GDS layers, and writes
`build/layout/ring.gds` (not committed). `make layout` runs it; `make layout-png` also redraws
`docs/img/ring_layout.png`. Its own sign-off is `signoff/ring.toml` (kind analog); every bench of
`signoff/secal.toml` simulates the same layout extracted for capacitance (`parasitics = "c"`).

![layout](img/ring_layout.png)

`make layout-png` (`python3 layout/ring.py --png docs/img/ring_layout.png`): 95.0 x 69.9 um.

## Floorplan

| region | y (um) | holds |
|---|---|---|
| VDD rail | 0 to 0.6 | n-tap strip of the main n-well, met1 rail (pin VDD) |
| PMOS row | 1.2 to 5.2 | every PMOS, diffusion tops aligned at 5.2, gate bars and contacts toward the channel; VR rail (met2, pin VR) over the sources |
| channel | 6.0 to 11.8 | ten met2 tracks 0.36 um apart: the eight stage nodes, RUN/runb on the left, b1/b2/CK on the right |
| NMOS row | 12.3 to 16.3 | every NMOS, diffusion bottoms aligned at 12.3, gate bars toward the channel |
| VSS rail | 16.6 to 17.2 | p-tap strip, met1 rail (pin VSS) |
| columns | 17.9 to 68.1 | above each stage: p_k's capacitors, the switch strip, n_k's capacitors |
| pins | top edge | BAND_T14..0, BAND_V15..0 on met2 |

Along x: the RUN clamp (XMRP in its own n-well tied to VR, XMRN) and the RUN inverter at the left,
stages 0 to 3 at an 18.2 um pitch, the buffer (B1, dummy D1, B2, B3; pin CK on met2) at the right.
In each stage the true half (p_k) is on the left and the complement half (n_k) mirrored on the
right; each inverter's PMOS and NMOS drains share one vertical met1 line and its gates another.

A column: band units stacked at a 10.8 um pitch, stage k holding units k, k+4, k+8, k+12; above
them the node's two vernier sub-units. A band unit is eight copies of the one MIM sub-unit cell
(`ring_mim_unit`: capm 1.6 x 1.6 um, 3 x 3 via3, met4 pad) in 2 x 4 on one met3 bottom plate
(4.32 x 9.2 um); a vernier sub-unit is the same cell on a plate of its own (1.88 um square), so the
16 sub-units and a band unit's 8 are the same drawn capacitor. Under each plate its 200 kohm
bleeder is snaked in six xhigh-poly legs (centreline 36.75 um, which Magic extracts as l = 35:
it takes one width off each bend). The strip between a stage's two columns holds, per unit, one
2-finger PMOS (p-plate drain, VDD source, n-plate drain, the two w = 4 switches of BAND_T<i> with
one gate), an n-tap, and the four vernier switches (w = 0.5, two 2-finger pairs with separate
gates); the BAND lines run up the strip in met2, the strip's VDD line in met3 down into the core.

## Why the nodes are short

- The stage node's capacitors are straight above its own devices: the node leaves its drain line
  through one stacked via (met1 to met4) on its track and rises as one met4 spine over its column;
  the capacitors' top plates (capm, met4 pads) are the node, so the met4 crosses only its own
  plates (whose coupling is in parallel with the MIM) and the 1.6 um gaps between them.
- The bottom plates (cb) are local: switch drain, bleeder contact and plate tab meet in one via
  stack beside the plate, so an off unit carries only its plate's fringe and the switch's metal.
- The tracks lie in the order of the nodes' phases (p0 n1 p2 n3 n0 p1 n2 p3; p_k lags p_(k-1) by
  225 degrees), so neighbours swing 45 degrees apart and no node runs beside its complement.

## Results

`signoff run signoff/ring.toml` (SIGNOFF PASS):

| check | result |
|---|---|
| DRC, the kit's KLayout deck (`sky130A_mr.drc`, feol, beol, offgrid) | 0 |
| DRC, Magic's full rules (`drc(full)`) | 0 |
| LVS (Magic, Netgen, signoff's compare) | match ("Circuits match uniquely") |
| ring.area_um2 | 6636.7 |
| ring.wiring_fF (every extracted capacitor) | 588.6 |
| ring_ceiling, f_vdd_mhz (>= 800) | tt 1222.7, ss 952.9, ff 1555.2 |

Extracted capacitance of the stage nodes (sum of every capacitor on the node, `signoff extract
signoff/secal.toml ring`, build/extracted/ring.spice): 30.8 to 37.6 fF, of which 11.3 to 15.1 fF
to the node's own bottom plates (in parallel with the MIM), 5.8 to 9.2 fF to VSS (substrate), 2.1
to 4.4 fF to VR. Each bottom plate has about 2.3 fF to VSS and 1.0 fF to VDD, which an off unit
puts in series with its MIM.

`python3 benches/measure/osc.py --corner C --drawn build/extracted/ring.spice` (the sweep's DCR
and deck, CK loaded by 120 fF; bare = cells/ring.spice without wire loads):

| corner | top: band 16, u 255, bare / extracted (MHz) | drawn_factor_top | bottom: band 0, u 0, bare / extracted (MHz) | drawn_factor_bottom |
|---|---|---|---|---|
| ss | 1400.95 / 838.01 | 0.598 | 199.65 / 176.95 | 0.886 |
| tt | 1865.96 / 1096.26 | 0.588 | 308.74 / 267.11 | 0.865 |
| ff | 2433.74 / 1403.24 | 0.577 | 479.73 / 401.45 | 0.837 |

- R6, the bottom: band 0 at u 0 extracted at ff is 401.45 MHz, within 455 MHz.
- F5 and R6, the top: the ss top keeps 0.598 of the bare ring (F5 asks 0.62) and runs at 838 MHz
  extracted (R6 asks 880 MHz). The drawing misses both; the ring's range is to be widened on main.
  The first drawing gave 0.573 (803 MHz), with the tracks in the order p0 n0 p1 n1 ...
  (docs/failures.md).

Not tried: tracks over the device rows (a channel about 1 um high instead of 5.8, shorter drain
and gate lines), a smaller stage pitch (a narrower switch strip), and the order of the stages
(p3 and n3 run 75 um from stage 3 to stage 0 and the buffer).
