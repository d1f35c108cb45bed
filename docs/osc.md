# Oscillator: `cells/ring.spice` and `cells/dcr.spice`

The DCO is a lightly starved four-stage pseudo-differential ring. The DCR, an array of PMOS legs
from VDD, supplies its rail VR. Bands are switched capacitors in the ring (R7), so the DCR carries
fine tuning only. Measured by `benches/measure/osc.py` (record in `docs/design.md`).

## Ring (`ring VR RUN BAND_T14..BAND_T0 BAND_V15..BAND_V0 CK VDD VSS`)

| part | devices | why |
|---|---|---|
| main inverters, 8 | N 3.6/0.25 um, P 7.2/0.15 um, from VR | NMOS at 0.25 um for flicker. PMOS at minimum length: its \|Vt\| (0.8 to 1 V) leaves ~0.6 V of overdrive at VR = 0.9 VDD, and any longer misses R6 at ss once the 0.65 wire factor applies |
| latch pairs, 4 | N 1.5/0.25, P 3.0/0.15 (~0.4 of main) | hold p/n complementary without stalling the edge |
| PMOS bulk | at VDD, not VR | body effect steepens f(VR): +6 % fine span; one well for ring and buffer |
| RUN clamp | N 6/0.15 p0 to VSS (gate RUN inverted), P 12/0.15 n0 to VR (gate RUN) | each ~1.7x the main device it overrides. A differential state: RUN's rise releases one edge. Every other stage settles from stage 0 while clamped |
| bands | 14 bits x 2 outputs: MIM of 8 sub-units 1.35 x 1.35 um (`m=8`, 36 fF at tt) from VSS to its plate, and a transmission gate from the stage node to the plate (NMOS 4/0.15 low-Vt, PMOS 3/0.15, each two fingers); per bit two inverters (0.42/0.15) on VR give `nband_t` and `pband_t` | bit i loads both outputs of stage i mod 4 (stages 0 and 1 hold four units, 2 and 3 three). BAND_T high turns the gate off, and the plate then holds still on its MIM. The gate's terminals stay within the node's swing whether on or off, and its gates swing 0..VR, so no switch sees more than the ring's own rails (row `switch_stress`, bench `stress`). The gate is weakest at mid-swing, and behind a weak one the capacitor counts less on faster edges: with 2/2 um standard-Vt gates the band step fell by half from band 0 to 14, where the present ones keep 0.85 of it (the low-Vt NMOS buys back the overdrive that the 0..VR gates take away); each extra um loads the top band through the node-side junctions. Period linear in b. The MIM is built of the vernier's sub-unit so that the two track at every corner: the kit's MIM grows its edges by 0.055 to 0.245 um, which a 4 um square and a 1.35 um square feel differently. The unit is sized against the DCR's fine span: at 1.6 um the band overlap fell to 21 % on the drawn ring, at 1.35 um it is 38 to 42 % |
| vernier (F19) | 16 sub-units: one 1.35 x 1.35 um MIM from VSS, a transmission gate 0.42/0.15 (NMOS low-Vt) from the node, two inverters on VR a bit; BAND_V[j] on stage node j mod 8 (p0 n0 p1 n1 p2 n2 p3 n3) | the 15th band unit in sixteenths, for band moves while locked: band b with v sub-units off runs between b and b + 1, period linear in v; band 15 is the 14 units and all 16 sub-units off, the ring's top (the logic drives BAND_V all high there), so the search's 16 bands are the ring's whole range. The gate is the smallest device, about an eighth of a unit's, so that its R.C stays near a unit's: a longer one made the sub-units weaker than a unit's eighth on fast edges, and the vernier's share of a band step then moved with the corner |
| buffer | B1 2/2 from p3 (2/2 dummy on n3), B2 4/6, B3 10/20 to CK, all VDD | the first PMOS, gated at 0..VR, stays off (\|Vt\| > VDD - VR). Its threshold sits near VR/2 for ~50 % duty |
| loads | none in the cell: the CLK_OUT pin's 100 fF is in `cells/secal_analog.spice`; the benches add it and the divider's and prescaler's load, measured on the held cells at the corner (docs/div.md) | the drawn ring is the cell alone |
| wiring | none in the schematic: the ring is drawn (`layout/ring.py`, docs/layout.md) and every bench simulates its extraction (capacitance) | the schematic's wire loads (24 fF a stage node for a factor of 0.65) went with the drawing; the drawing keeps 0.67 to 0.69 of the bare speed at the top (bench blocks, `drawn_factor_top`) |

Device count: 252 MOSFETs and 44 MIM capacitor instances (28 of them `m=8`).

The vernier as measured on the drawn ring, extracted (bench blocks by hand, `signoff sim
signoff/secal.toml blocks --corner C`, on e3faf67): at u = 128 and tt, band 8 runs 557.7, 568.8,
580.7, 592.9 and 606.0 MHz with 0, 4, 8, 12 and 16 sub-units off, against 606.8 MHz for band 9
with all on; band 13 runs 916.5, 971.5 and 1032.8 MHz with 0, 8 and 16 off, against 1037.0 for
band 14. The vernier's full step is 0.984 of the band unit's at band 8 and 0.970 at band 13
(`vernier_ratio` 0.977; 0.936 at ss, 1.005 at ff), its walk within 0.47 to 0.68 % of the band step
of a line in period (`vernier_inl_pct`). The swap leaves 3.1 / 7.5 / 1.8 % of a band step at tt /
ss / ff (`vernier_swap_pct`), which the logic learns like the sub-steps, its first estimate from
the register MON[7:4] (3/128, the tt ring's). The residual grows as the gates weaken, so it moves
with the corner. The top (band 15, u = 255) is 1236.0 MHz and the bottom 291.8 MHz at tt.

The drawn ring at the crossings that the specification's ranges allow, extracted, with the DCR at
the ends of its code (`python3 benches/crossings.py --blocks ring`, which runs `osc.py --drawn` on
the ring that `signoff sim signoff/ring.toml ring` extracts; CK on 120 fF, the load before the
dividers' measured one, which moves f by 0.02 % at most). It covers the range at each.

| crossing | top: band 15, u = 255 (MHz) | bottom: band 0, u = 0 (MHz) |
|---|---|---|
| ss_cold (ss, 1.71 V, -40 C) | 981.3 | 183.2 |
| ff_hot (ff, 1.71 V, 125 C) | 1208 | 344.5 |
| tt_rc_high | 1193 | 241.9 |
| tt_rc_low | 1215 | 333.3 |

## DCR (`dcr DCR_EN FINE_T14..0 FINE_B3..0 DITH PROP11..0 BBUP VR VDD VSS`)

| part | devices | why |
|---|---|---|
| unit leg | PMOS 0.42/0.72 um, triode (~38 kohm at low VDS) | one fine LSB |
| header | PMOS 800/0.15, gate = DCR_EN inverted; 4.1 ohm (tt), 4.8 (ss), 3.5 (ff) | DCR_EN low opens every leg, the PROP legs too (all sources at `vh`). Drop budget: 1 % of f, i.e. <= ~7 mV at the ring's gain (0.12 to 0.13 % of f a mV): the ring draws 0.94 (ss) to 1.72 mA (ff) near 800 MHz, 4 to 6 mV. Half the width doubles the drop and moves every band down by ~0.7 % of f (the ss top band's margin, design review F5) |
| base | unit x126 | VR ~0.85 VDD at F = 0; the four sub-unit PROP legs carry 3.9 units of standing current, which the base gives back (130 before them) |
| fine | 15 thermometer legs of 16 units; binary 8 4 2 1 (m=); DITH 1 unit | identical unit devices, so a 16-unit leg equals 8+4+2+1+1 by construction: monotonic |
| BBUP buffer | two inverters, N/P 2.52/6.3 and 15.12/37.8 um, to `bbi` | BBUP sees 10 to 11 fF whatever the PROP word (the charge on its rise over VDD, every corner); `bbi` drives the bank's 259 NAND inputs, ~330 fF with its wire, with ~150 ps edges |
| PROP, k >= 4 | 2^(k-4) unit cells in parallel (m), each a minimum NAND2 (PROP[k], `bbi`) driving one unit device | identical cells, so every leg's gate has the same edge and conducts over the same window: legs add, and a carry compares two nearly equal sets of cells. The NMOS on `bbi` sits at VSS, so a leg held off has no node that `bbi` pumps while floating |
| PROP, k < 4 | dividers: a units from `vh` to a node `pm`, b units from `pm` to VR, a minimum-length switch from `vh` to `pm` gated by the cell's NAND; (a, b) = (5, 1), (3, 1), (4, 2), (2, 2) and switch widths 0.45, 0.47, 0.42, 0.44 um for 1/16, 1/8, 1/4 and 1/2 unit | the switch, worth s ~3 units, lifts `pm` by 10 to 36 mV: a step of b^2 s / ((a + b)(a + b + s)) units. Its channel charge goes to `vh` and `pm`, and at most b / (a + b) of `pm`'s share reaches VR; `pm` settles in ~0.1 ns. The widths are set on the dynamic step (below) |
| input inverters | thermometer 0.84/1.68, binary and DITH 0.42/0.84 (DCR_EN 3/6) | the fine and DITH legs need complements. A thermometer inverter drives 16 gates and their wire load: at minimum size VR's tau for a 16-code step was 2.00 ns at ss, and 1.66 ns at twice that (1.73 ns before the wire loads) |
| decap | NMOS gate capacitor 10 x (10 x 10 um), 7.8 pF at tt | tau <= 2 ns at ss |

Every device is drawn as unfingered copies (m), and every line carries ad = as = 0.29 W and pd =
ps = 2 (W + 0.29) per copy, the decap included. Each internal net carries a wire load of 0.55 x its
device capacitance (junctions in, from `.op` at tt: cgg, cdd + capbd and css + capbs of each device
on the net, both BBUP states and both code states averaged), for an extraction factor of 0.65:
1.26 fF a unit cell on each PROP leg's gate, 0.4 fF on each NAND's inner node, 3 to 4.9 fF on the
dividers' `pm`, 15 fF on each thermometer leg's gate, 116 fF on `bbi`, 800 fF on `vh`, 700 fF on
the header's gate. VR carries 280 fF, 0.55 x its legs' drain capacitance (312 fF with every leg
off, 720 fF with every leg on), for its route to the ring; the decap is not counted in it.

Device count: 137 MOSFETs (42 in the 20 code inverters and the DCR_EN inverter, 4 in the BBUP
buffer, 48 in the 12 PROP NANDs, 12 in the dividers). Ring and DCR together: 225 MOSFETs.

### Why the bank is built this way

The bank must reach alpha_p >= 4 % of f at g = 1 where the fine gain of a lock code is smallest,
and still resolve the settled step g_min alpha_p where it is largest. With the fine gain's 7:1
spread that is about 4,000 steps (design review F32), so the bank has twelve binary legs, 1/16 to
128 units.
At the top carry a 1/16-unit step rides on 128 units, so the legs must conduct over windows that
match to a few picoseconds and the small legs must deliver their share as the loop drives them,
not as `.dc` sees them (design review F25). Three choices give that:
- every unit leg is a copy of one cell with its own NAND, so the legs' windows match by
  construction, and BBUP reaches them through the DCR's own buffer, whose load does not change with
  the word;
- the sub-unit legs keep their switch's channel charge out of VR (the dividers above). The first
  cut's series legs (a minimum switch at VR in series with a long always-on PMOS) dumped the long
  channel's charge into VR on each rise: 1.36 of their step at k = 0, a memory of ~10 ns, and a
  carry that lost charge at every k >= 4 (`docs/failures.md`);
- the sub-unit legs are sized on their charge at both toggle rates: each gives 0.92 of the unit
  leg's charge per nominal unit at tt. Their minimum-length switch does not track the unit device
  exactly (the same share is 0.97 at ss, 0.88 at ff, 0.87 at ss_cold and 1.02 at ff_hot), and the
  four together still stay under one unit leg everywhere, so every carry adds charge.

## The proportional bank as the loop drives it (`benches/measure/dcr.py`)

Each DCR instance has its own arbiter (`cells/arbiter.spice`), whose UP and DN come through 1 kohm
with 80 ps edges, and BBUP also drives the retimer's two BBUP gates, as in the detector. Each
decision gives the winner a 100 ps lead, so BBUP alternates every 10 ns for two periods (a toggle
every half REF period) and then every 20 ns (every REF period). VR is held at its locked level, at
u = 128 in the band whose mid code runs nearest 800 MHz, or free on the ring's load measured there.
A word's charge is the integral over BBUP's high half minus its low half, between BBUP's own 50 %
crossings. Both words of each carry share a deck, so their difference carries no step noise. The
words simulated are every single leg, both words of every carry (2^k - 1 and 2^k) and 4095; every
other word is a sum of measured legs, which the header's drop shortens by less than it shortens
4095, and `dcr_dyn_ratio_bound` is the floor that follows. The bench's docstring defines every
figure.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| operating point: band, f (MHz), VR (V) | 10, 854, 1.636 | 13, 932, 1.546 | 5, 801, 1.724 |  |
| dcr_dyn_ratio_min (10 / 20 ns halves) | 0.878 / 0.939 | 0.843 / 0.919 | 0.905 / 0.953 | right sign, >= 0.8 |
| dcr_dyn_ratio_bound (all 4095 words) | 0.876 | 0.841 | 0.904 | >= 0.8 |
| prop_carry_dq_min_fc (k; 10 ns) | 2.42 (3) | 1.92 (3) | 3.11 (2) | > 0 |
| carry q(2^k) - q(2^k - 1), k = 1..3 (fC, 10 ns) | 2.54 2.47 2.42 | 1.93 1.92 1.92 | 3.30 3.11 3.17 |  |
| the same, k = 4..11 (fC, 10 ns) | 6.01 to 6.22 | 2.83 to 2.92 | 10.20 to 10.57 |  |
| unit leg's charge / 16 (fC, 10 ns) | 2.75 | 1.98 | 3.71 |  |
| prop_ratio k = 0..3 (10 ns) | 0.831 0.832 0.826 0.824 | 0.841 0.842 0.841 0.841 | 0.818 0.820 0.808 0.809 |  |
| prop_ratio k = 4..11 (10 ns) | 0.902 to 0.885 | 0.868 to 0.854 | 0.924 to 0.906 |  |
| prop_ratio_20 k = 0..3 | 0.889 0.880 0.866 0.860 | 0.917 0.906 0.896 0.890 | 0.861 0.856 0.837 0.836 |  |
| prop_ratio_20 k = 4..11 | 0.951 to 0.934 | 0.934 to 0.920 | 0.962 to 0.943 |  |
| prop_free_ratio k = 0..3 (VR free, 10 ns) | 0.668 0.672 0.670 0.669 | 0.617 0.623 0.626 0.628 | 0.692 0.697 0.689 0.691 |  |
| prop_free_ratio k = 4..11 | 0.729 to 0.732 | 0.641 to 0.649 | 0.784 to 0.789 |  |
| static steps over nominal, k = 0..3 | 0.947 0.927 0.906 0.896 | 0.997 0.971 0.950 0.939 | 0.904 0.891 0.867 0.862 |  |
| prop_sum_dev_pct (word 4095) | -2.47 | -2.20 | -2.68 |  |
| vr_bbup_tau_ns (ring, leg 9) | 1.427 | 1.817 | 1.161 | <= 2 |
| k_vr (% of f a mV) | 0.150 | 0.153 | 0.126 |  |
| bbup_cin_ff (word 1 / 4095) | 10.8 / 10.8 | 11.1 / 11.1 | 11.1 / 10.9 |  |
| wall time, 2 jobs (s) | 261 | 259 | 268 |  |

Command: `python3 benches/measure/dcr.py --corner C --jobs 2 --out build/dcr/C.json`, C = tt, ss,
ff, one after another (the design-time header and the bare schematic ring, which runs faster than
the drawn one: hence the bands).

The crossings that the specification's ranges allow, once, outside CI: slow and cold, fast and hot
at the low supply, and the kit's resistors and capacitors at their ends against typical
transistors. The bank holds its row at each, and nothing needed mending.

| figure | ss_cold | ff_hot | tt_rc_high | tt_rc_low | target |
|---|---|---|---|---|---|
| operating point: band, f (MHz), VR (V) | 12, 817, 1.567 | 9, 855, 1.548 | 11, 879, 1.633 | 9, 866, 1.638 |  |
| dcr_dyn_ratio_min (10 / 20 ns halves) | 0.860 / 0.932 | 0.880 / 0.940 | 0.879 / 0.940 | 0.877 / 0.939 | right sign, >= 0.8 |
| dcr_dyn_ratio_bound (all 4095 words) | 0.857 | 0.879 | 0.877 | 0.876 | >= 0.8 |
| prop_carry_dq_min_fc (k; 10 ns) | 1.72 (2) | 2.34 (3) | 2.45 (3) | 2.39 (3) | > 0 |
| carry q(2^k) - q(2^k - 1), k = 1..3 (fC, 10 ns) | 1.79 1.72 1.78 | 2.64 2.76 2.34 | 2.58 2.51 2.45 | 2.50 2.43 2.39 |  |
| the same, k = 4..11 (fC, 10 ns) | 5.77 to 5.98 | 2.45 to 2.49 | 6.14 to 6.35 | 5.91 to 6.11 |  |
| unit leg's charge / 16 (fC, 10 ns) | 2.02 | 2.67 | 2.80 | 2.71 |  |
| prop_ratio k = 0..3 (10 ns) | 0.772 0.779 0.771 0.774 | 0.918 0.903 0.913 0.895 | 0.832 0.832 0.826 0.824 | 0.830 0.831 0.826 0.824 |  |
| prop_ratio k = 4..11 (10 ns) | 0.889 to 0.873 | 0.898 to 0.883 | 0.903 to 0.886 | 0.901 to 0.884 |  |
| prop_ratio_20 k = 0..3 | 0.836 0.833 0.817 0.817 | 0.981 0.954 0.956 0.934 | 0.890 0.880 0.866 0.860 | 0.889 0.879 0.866 0.860 |  |
| prop_ratio_20 k = 4..11 | 0.947 to 0.930 | 0.949 to 0.933 | 0.952 to 0.934 | 0.951 to 0.934 |  |
| prop_free_ratio k = 0..3 (VR free, 10 ns) | 0.594 0.605 0.603 0.608 | 0.731 0.723 0.734 0.722 | 0.670 0.673 0.671 0.670 | 0.666 0.670 0.667 0.667 |  |
| prop_free_ratio k = 4..11 | 0.692 to 0.699 | 0.720 to 0.723 | 0.731 to 0.734 | 0.727 to 0.729 |  |
| static steps over nominal, k = 0..3 | 0.897 0.886 0.862 0.858 | 1.043 1.004 0.999 0.972 | 0.947 0.927 0.906 0.896 | 0.947 0.927 0.906 0.896 |  |
| prop_sum_dev_pct (word 4095) | -2.49 | -2.37 | -2.46 | -2.47 |  |
| vr_bbup_tau_ns (ring, leg 9) | 1.604 | 1.474 | 1.415 | 1.437 | <= 2 |
| k_vr (% of f a mV) | 0.246 | 0.117 | 0.158 | 0.142 |  |
| bbup_cin_ff (word 1 / 4095) | 10.2 / 10.2 | 11.4 / 11.4 | 10.8 / 10.8 | 10.8 / 10.8 |  |
| wall time, 2 jobs (s) | 281 | 290 | 277 | 268 |  |

Command: `python3 benches/measure/dcr.py --corner C --jobs 2 --out build/dcr/C.json`, C = ss_cold,
ff_hot, tt_rc_high, tt_rc_low, one after another, on the cell before its thermometer inverters
were doubled; those hold static codes in every deck of the bench, and tt, ss and ff gave the same
ratios and carries to 1e-3 with either.

The small legs' ratios are over their nominal weight; over their own static step they are 0.88 to
0.92 at tt. The free-VR ratios already hold VR's lag (1.4 ns at tt), which the model divides out
with `vr_bbup_tau_ns`. A word's charge falls short of the sum of its legs' by 0.1 % or less up to
word 255, 1.1 to 1.4 % at 2047 and 2.2 to 2.7 % at 4095, where the word's current drops `vh`
through the header. A carry above word 15 adds 0.9 (ff_hot) to 2.9 (ss_cold) nominal LSBs of
charge, the carries below it about one.

The bench takes 4.3 to 5.4 minutes a corner with 2 jobs on a machine at load 6 to 11: 12 DCR decks
of two or three instances, each with its own arbiter and retimer, and 4 ring decks. The bench
before the twelve legs took 1.7 minutes at load 6 and drove BBUP from an ideal source with 50 ps
edges. The blocks bench grows by about 3 minutes a corner.

The static fine curve is unchanged by the bank. The full sweep, `python3 benches/measure/osc.py
--corner tt --jobs 2 --out build/osc/tt.json`, run with this cell and, in a copy of commit ccadf8f
(`git archive`), with the cell before the twelve legs, both on the design-time header and the bare
schematic ring: every point at u <= 255 within 0.04 % (the integration's own scatter: the settling
window follows VR's tau), f_low 326.08 and 326.02 MHz, f_high 1884.48 and 1884.44 MHz, least band
overlap 17.80 and 17.93 %, lsb_pct_max 0.2353 and 0.2357 %, VR's tau 1.329 and 1.316 ns; the point
at u = 320 (PROP legs 0 to 9 on) within 0.013 %.

## For the loop deck

- Settling after a fine code change: VR's tau is 1.1 to 1.8 ns (ff to ss). After a band change,
  the off plates relax with ~9 ns (200 kohm x ~45 fF), a creep of about 0.1 % of f that is gone
  within ~30 ns.
- After DCR_EN rises, VR is up in ~10 ns (a 3/6 um inverter drives the header gate). The ring
  runs from RUN's rise, and no CK edge appears while RUN is low (`start_ok`).
- The ring's PMOS n-wells are on VDD, and VR carries only the DCR decap and the ring's own
  junctions.
- The bench loads CK with 20 fF for the divider and prescaler inputs, on top of the cell's own
  100 fF.

## Measured

| figure | unit | tt | ss | ff | target |
|---|---|---|---|---|---|
| f_low_mhz (band 0, u 0) | MHz | 310.27 | 215.77 | 446.41 | <= 500 (locked); <= 455 at ff (R6) |
| f_high_mhz (band 15, F 255) | MHz | 1231.44 | 940.22 | 1584.31 | >= 800 (locked); >= 880 at ss (R6) |
| f_top_prop_mhz (band 15, u 320) | MHz | 1248.77 | 954.27 | 1603.95 |  |
| band_overlap_pct (least pair) | % | 53.29 | 42.45 | 59.14 | >= 25 (locked) |
| span_pct_min | % | 17.76 | 18.37 | 16.22 | >= 20 |
| lsb_pct_max | % of f | 0.2195 | 0.2223 | 0.2071 | <= 0.1 |
| lsb_pct_op (u 32..224) | % of f | 0.1354 | 0.1383 | 0.1255 | <= 0.1 |
| monotonic |  | 1 | 1 | 1 | 1 |
| vr_tau_ns | ns | 1.392 | 1.764 | 1.063 | <= 2 |
| vr_min_ratio (VR/VDD at u 0) |  | 0.854 | 0.8475 | 0.8554 | >= 0.8 |
| start_ok |  | 1 | 1 | 1 | 1 |
| p_mw_800 | mW | 2.766 | 2.209 | 3.994 | <= 6 (ring + buffer); this includes the DCR |
| max_drift / ck_err_max |  | 5.3e-04 / 4.9e-04 | 6.9e-04 / 5.4e-04 | 5.1e-04 / 3.8e-04 |  |

The power point is the one nearest 800 MHz with 64 <= u <= 192 (tt: band 12, u 64, 790.62 MHz; ss: band 14, u 160, 794.27 MHz; ff: band 8, u 96, 796.4 MHz).

Commands, run from the project root one after another, 2 jobs each (wall time in brackets):
`python3 benches/measure/osc.py --corner tt --jobs 2 --out build/osc/tt.json` (6 min 40 s), then
the same with `--corner ss` (6 min 42 s) and `--corner ff` (7 min 14 s). The wire factor:
`python3 benches/measure/osc.py --corner tt --wire-factor --workdir build/osc/wf_tt` gives
f_wire 1174.85, f_bare 1808.33, wire_factor 0.6497 (band 15, u 128). VR rises 7.4 mV for the
16-code step (tt).

With the DCR of F1 (PROP legs gated at their own gates), `osc.py --corner C --jobs 1 --out
build/osc/C.json` again at tt, ss and ff (two benches at once, 27 to 36 min each on a machine at
load 11 to 13): every figure above is unchanged to the last digit except f_top_prop_mhz, 1249.46
(tt), 954.78 (ss) and 1604.82 (ff), where the PROP legs are on; the table's u <= 255 columns are
the same.

Tuning table at tt (MHz; u = 0, 32, ..., 224, 255, then 320: F 255 with DITH and PROP legs 0 to 9 on; the sweep now also takes u = 384, not in this table):

```
band  0:   310.3   329.1   343.1   353.8   362.3   369.1   374.8   379.6   383.5   389.9
band  1:   325.7   345.6   360.3   371.6   380.5   387.7   393.7   398.8   402.9   409.7
band  2:   342.9   363.9   379.4   391.3   400.8   408.4   414.7   420.1   424.5   431.7
band  3:   361.9   384.1   400.5   413.1   423.1   431.2   437.9   443.6   448.2   455.8
band  4:   383.3   406.9   424.4   437.8   448.4   457.0   464.2   470.2   475.2   483.3
band  5:   407.2   432.3   450.9   465.3   476.6   485.8   493.4   499.8   505.1   513.7
band  6:   434.2   461.1   481.0   496.4   508.5   518.3   526.5   533.4   539.0   548.3
band  7:   464.9   493.8   515.1   531.5   544.5   555.1   563.9   571.3   577.4   587.3
band  8:   500.6   531.8   554.8   572.5   586.5   597.9   607.4   615.3   621.9   632.6
band  9:   541.5   575.1   600.0   619.1   634.3   646.6   656.7   665.3   672.4   683.9
band 10:   589.8   626.4   653.4   674.1   690.6   704.0   715.1   724.4   732.1   744.6
band 11:   646.6   686.5   716.0   738.6   756.5   771.1   783.1   793.2   801.6   815.2
band 12:   715.0   758.5   790.6   815.3   834.8   850.5   863.5   874.5   883.5   898.2
band 13:   796.3   843.7   878.4   905.0   926.0   942.9   956.8   968.6   978.3   994.0
band 14:   897.8   949.6   987.4  1016.1  1038.6  1056.9  1071.8  1084.3  1094.7  1111.4
band 15:  1023.1  1078.6  1118.8  1149.3  1173.0  1192.1  1207.7  1220.7  1231.4  1248.8
```

The tuning curves are in `docs/img/tuning_<corner>.png`, drawn by
`python3 benches/measure/osc.py --plot build/osc/<corner>.json docs/img/tuning_<corner>.png`.

Definitions (`osc.py`): the frequency comes from the ring's differential output p3 - n3, averaged
over 10 cycles after 5.5 tau of settling. The CK period over the same window agrees within
`ck_err_max`. Span = (f(b,255) - f(b,0)) / f(b,128). LSB = the largest local slope df/du / f: 32-code
steps over the sweep, a three-point slope at u = 0, and 8-code steps at u = 0, 128 and 247 of bands
0, 8 and 15. `lsb_pct_op` is the same over u = 32..224, the codes a lock can use once the search
has left it within half a band step plus its residual. Single-code steps are below the
integration accuracy (~1e-4 at 50 points a cycle), so DNL is not measured; it is zero by
construction in the nominal netlist. tau = VR's 63 % time for a 16-code step (band 15, F 128 to
144), with VR averaged over each cycle. `vr_min_ratio` = VR/VDD at u = 0, the lowest code.
`start_ok` covers two starts, each with DCR_EN rising at 1 ns and RUN at 21 ns: band 0, u 0 from
the DC point with DCR_EN low; band 15, u 255 with `uic` (every node at 0 V). Each must show no CK
edge before RUN, then at least 15 cycles at the swept frequency (within 1 %).

## Not met, and why

- **LSB <= 0.1 % (R7 budget): not met.** The step per code is 0.21 to 0.22 % of f at u = 0, 0.13 to
  0.14 % over u = 32..224, and 0.03 % at u = 255, at every corner. The triode legs cause it: each
  leg carries g (VDD - VR), and VDD - VR halves across the fine range under light starving (see
  `docs/failures.md`). With this topology, span and LSB trade against each other through the base
  size. We chose span, because overlap and range are locked rows.
- **Fine span >= 20 %: not met.** The least band span is 17.8 % (tt), 18.4 % (ss) and 16.2 % (ff);
  the top band has the least. Overlap is still 42 % or more, because the top band's step is ~11 %.
- **Device count:** 225 MOSFETs, not ~150 (the DCR's 20 input inverters, its BBUP buffer and the twelve PROP legs' NANDs and dividers).
- **Duty:** CK's duty is 0.465 to 0.504, read from five of the sweep's waveforms (50 points a cycle) at bands 0, 12 and 15, tt, ss and ff.
- **Not measured:** DNL (single-code steps are below the bench's accuracy), monotonicity under
  mismatch, PSRR, phase noise, and starts from states other
  than the DC point and all-zero. The absolute frequencies carry the trapezoidal rule's bias,
  about -0.1 % at 50 points a cycle, common to every point.
- **Run time:** `osc.py` takes 6.7 to 7.2 min a corner with 2 jobs, on a machine loaded by other
  runs (load ~6 on 8 cores). That is close to the 8 min limit: 200 one-point decks of ~1,200 time
  points each.

## Design review F17: one attempt at the DCR's local fine gain (not kept)

The fine and DITH legs' input inverters take their low rail from a bias VB instead of VSS, so an
on leg's gate sits at VB and the leg runs saturated (a current set by VB), no longer a triode
conductance times VDD - VR; the legs are widened S times to carry the current at ~0.1 V of
overdrive. Base, PROP and header unchanged; no device added but the bias. Probe only, with an
ideal VB inside the cell (`build/dcr/gen/mkdcr_sat.py`, not committed).

1. DC, the DCR on a ring-like load (tt, band 12's 1.28 mA at 1.64 V and 2.7 mS; VR steps times
   the measured 0.133 % of f a mV; `build/dcr/f17/probe.py`): the triode cell reads 19.6 % span,
   0.176 % a code at F 0, 0.033 % at the top (5.3:1). VB 0.75 V, S 16: 11.4 %, 1.22:1; VB 0.78 V,
   S 56: 20.2 %, 0.096 % at F 0, 1.59:1; VB 0.75 V, S 36: 21.0 %, 0.102 %, 1.80:1.
2. The ring itself, band 8 at tt, VB 0.78 V, S 56 (`osc.point`, u 0, 8, 128, 247, 255): 500.70,
   505.45, 568.54, 618.27, 621.09 MHz: span 21.2 % (triode: 20.7 %), 0.119 % a code at u 0
   (triode: 0.219 %), 0.057 % at the top (0.033 %): 2.1:1 against 6.7:1.

The step at code 0 halves at the same span, but the row (<= 0.1 % and >= 20 %) needs about 1.6:1
on the ring, which the saturated legs' output conductance near the top code and the ring's own
curve do not give. Not kept: it needs a VB that tracks the ring over corners (a replica bias), legs
56 times wider (a thermometer leg's gate ~2 pF on a minimum inverter), and a change of the
architecture's triode legs; the DCO-gain calibration (normalised U) of F17 remains.

## Proposal: a current-steering fine bank

A hybrid keeps the triode base (110 units) and makes the fine, DITH and PROP legs saturated PMOS
sources: 4.4/0.5 um units with their gates on a mirrored bias VB (a 32-unit diode and a 1 um
xhigh-poly resistor, ~120 uA). A series PMOS switch at each source's drain carries the code, so VB
never sees a gate swing. A unit's current then no longer depends on VDD - VR.

Netlist: `build/osc/alt/dcr_cs.spice` (generator `build/osc/gen/mkdcr_cs.py`, not committed). We
measured a few points with the same `osc.point` bench, band 8 (u 0, 32, 128, 224, 255):

| corner | span | step/code at u 0 | at u 224..255 | ratio (triode: ~6.8) | VR/VDD |
|---|---|---|---|---|---|
| tt | 20.5 % | 0.104 % | 0.063 % | 1.65 | 0.84 to 0.91 |
| ss | 24.4 % | 0.138 % | 0.062 % | 2.2 | 0.83 to 0.92 |
| ff | 16.9 % | 0.083 % | 0.054 % | 1.5 | 0.84 to 0.90 |

Open before adopting it:
- The reference current, VB over a resistor, does not track the ring across corners: the span is
  24 % at ss and 17 % at ff. A bias from a replica of the ring stage would track it.
- The BBUP switch drops the PROP node's charge into VR.
- Saturated units at ~0.2 V of overdrive match worse than triode legs.
- VB settles in ~20 ns after DCR_EN (an estimate): wake allows 60 ns.
- The DCR grows by 32 devices.

It departs from the architecture's "triode legs", so the cell keeps the triode design unless the
architecture changes.
