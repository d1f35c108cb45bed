# Bang-bang detector and reference buffer

Cells `refbuf`, `pfd`, `arbiter`, `retimer` (leaves) and `bbpd` (parent: pfd, arbiter, retimer).
The detector follows the reference paper's section III.A: a tri-state PFD, a mutual-exclusion
arbiter with an output latch that holds the last decision, and a retimer of edge detectors and a
sampling flop on FCLK's falling edge. BBUP high means REF's edge came first (FB late: speed up).

## Topology and sizes

| cell | devices | circuit | why |
|---|---|---|---|
| refbuf | 6 (m = 6, feedback m = 3) | LVT input inverter (P 5/0.35, N 2.0/0.15) whose output xs is held by a weak latch: the output inverter (P 1.26 / N 0.63) and a feedback inverter (P 0.42/0.2, N 0.42/0.6, three copies) | the latch gives 40 to 47 mV of hysteresis and regenerates once xs crosses the output's trip point. LVT because a regular input pair at ss and -40 °C has Vtn + \|Vtp\| close to VDD (0.53 ns, 250 mV of hysteresis). Six copies divide the noise power of xs by six at the same delay (docs/noise.md) |
| pfd | 26 | per side a dynamic D = 1 flop (node a precharged through two series PMOS, node b evaluating through the input and a) and an output inverter (P 2.52 / N 1.26). Reset: x0 = NOR(bu, bd), x1 = NOT x0 (the delay stage), RST = NAND(x1, RSTB) | the loop from the later edge through RST sets the least width (220 ps at ff) and the reset time (0.53 ns at ss); the output inverter drives the arbiter's LVT input with ~2 kΩ, so 150 ps pulses keep a flat top |
| arbiter | 26 | NAND mutex with LVT NMOS (2.52, input on top, cross-coupled at the bottom), LVT cross-coupled PMOS (1.26/0.35), minimum input PMOS; buffers s1, s2 (P 1.68 / N 0.84); a latch of cross-coupled inverters (P 0.84 / N 0.42) set by 1.68 NMOS; BBUP and BBDN buffered alike (P 1.68 / N 0.84, then P 8.4 / N 3.36) | the mutex leaves its metastable point with τ = 15 ps at tt and ss and 11 ps at ff (a regular-Vt mutex with its junctions and wire loads: 37 ps at tt). One PMOS flips the far side of the latch, where a NOR latch needed two in series |
| retimer | 63 | fb = NOT FCLK; clr = NOR(x1, x2), a pulse after each strobe (x2 from an L = 1.5 inverter); NOR-latch edge detectors su, sd set by UP, DN and cleared by clr; three TSPC flops on fb's rising edge: RUP = su AND BBUP, RDN = sd AND BBDN, SGN = BBUP; static output inverters | unchanged but for junctions and wire loads |
| bbpd | 115 | pfd → arbiter → retimer; FB and FCLK are one net | |

Every MOSFET carries its junctions by the rule ad = as = 0.29 W and pd = ps = 2 (W + 0.29), W per
device (for m copies, per copy), each device with its own contacted source and drain. Every net of
a leaf, inputs and outputs included, carries a wire load to VSS of 0.55 times the cell's own device
capacitance on it, so a net between two leaves carries 0.55 times the sum. The device capacitance
is measured with the junctions at tt: each net in turn is swept over seven voltages from 0 to VDD
with every other net held at its operating point (inputs all low, then all high), and
C = −Im(I)/ω at 100 MHz is averaged. `python3 benches/measure/det.py --corner tt --net-caps CELL`
prints each net's capacitance and wire load. The largest are the refbuf's input (74 fF of devices,
41 fF of wire), xs (45, 24) and the arbiter's mutex nodes n1, n2 (11, 6.2).

## Benches

Sources and loads, in every deck of these blocks:

| input or output | source or load | reason |
|---|---|---|
| REF, FB (detector, PFD deck) | 75 ps ramps (60 ps 10-90 %) through 500 Ω | a 4x logic driver (the divider's output stage) |
| RSTB | through 500 Ω | the logic's output |
| REF_IN (refbuf decks) | 2 ns or 0.2 ns ramps through 1 kΩ | a CMOS driver of about 2x strength; edges up to 2 ns |
| UP, DN (`benches/retimer.sp`) | 150 ps pulses (40 ps ramps at the source) through 2 kΩ | the PFD's output inverter at mid-swing, 1.8 kΩ down and 2.5 kΩ up at tt |
| FCLK (`benches/retimer.sp`) | 50 ps ramps through 500 Ω | the divider's output stage |
| refbuf OUT | the `pfd` (REF input, FB driven as in lock) and 34 fF | the logic's REF clock pin, sky130_fd_sc_hd__dfrtp_1 CLK (1.79 fF at tt, from its Liberty), and 150 µm of met3, the flow's clock layer, at 0.215 fF/µm |
| UP, DN (PFD deck) | the `arbiter` and the `retimer` | the next stages |
| RUP, RDN, SGN | 28 fF each | a dfrtp_1 D pin (2.0 fF) and 150 µm of met1 at 0.172 fF/µm |
| BBUP (det.py decks) | the netlist's `dcr`, wired by name from its `.subckt` line (every PROP bit high, fine code mid-scale, DITH low, DCR_EN high, VR held at 0.85 VDD), and 20 fF | the largest BBUP load; 20 fF is 115 µm of met1 to the bank |
| BBUP (`benches/detector.sp`) | a copy of the dcr's BBUP buffer with the bank's gates lumped on its output, and 20 fF | see below |
| BBDN | the retimer only | as in the loop |

The 150 µm routes stand for the logic's pins beside the detector until the block is placed.

`benches/detector.sp` (signoff bench `detector`, row `static_phase_error`) searches the input
offset at which the detector changes its decision, from both sides (design review F6). Each test
is one comparison in its own transient: REF rises at 1 ns, FB (also FCLK) τ later, and SGN is read
after FCLK's fall. Before each test the arbiter's latch holds the decision of its search's side
(`.ic` on lu and ld): FB late for search a, which starts at τ = +50 ps, FB early for search b,
from −50 ps. SGN moves τ against itself by 160 ps × 0.5^j, ten tests a search, so a search
reaches 320 ps either side of its start and ends within 0.31 ps of the balance point. A detector
that decides in every comparison ends at the same point from both sides. One that holds its
decision over a dead zone [o − D, o + D] is always tested from the held side, so a ends at o − D,
b at o + D, and `spe_ps` reads \|o\| + D. It prints `thr_a_ps`, `thr_b_ps` (> 0: balance with FB
late), `threshold_ps` (their mean), `hold_ps` (half their distance) and `spe_ps` (the larger
magnitude). The edges are pulse sources, whose corners are breakpoints, so reltol 1e-3 and a 1 ns
largest step serve: on three mismatch samples at each corner the ends came within 0.94 ps of those
at reltol 1e-5 and 20 ps steps. The FB pulse moves by `alter` between tests; a reset for each test
cost 0.4 s a test, so the deck resets once, between the searches.

BBUP's load in `benches/detector.sp` is the dcr's gate network, not the dcr: the whole dcr
instance doubled a run (20.8 s against 10.4 s at tt, side by side, the same thresholds), which
would have taken the 30-sample bench to 10 minutes a corner. The dcr receives BBUP in a buffer of
its own (two inverters, N 2.52 / P 6.3 um first), so the copy is that buffer with the bank's gates
lumped on its output (330 fF). `benches/measure/det.py` draws a BBUP edge into the dcr and into the
copy on every run and raises SimError when the copy's charge is outside 1 ± 0.15 of the dcr's
(`bbup_load_ratio`: 1.000 at tt, ss and ff, 19.6 fC a rising edge at tt). A change of the dcr's
input stage fails the check until the copy is taken again.

`benches/retimer.sp` (design review R3) drives the arbiter and the retimer with UP and DN pulses
150 ps wide at 50 % that rise and fall 1 ps apart, FCLK rising with them and falling 10 ns later,
in five cycles (UP first, DN first twice, UP first, none). It checks BBUP 5 ns before each strobe
and RUP, RDN, SGN after it, and prints `r3_fail` and `r3_ok`. Largest step 50 ps with reltol 1e-4:
at 100 ps steps and the default reltol the edge detectors missed their set at ff, where 20 ps steps
pass even 100 ps pulses.

`benches/measure/det.py` gives the record for `benches/secal.py blocks`; alone,
`python3 benches/measure/det.py --corner C --jobs 2` (100 to 120 s a corner on the shared
machine). Its meta decks run the R3 deck with the PFD's least width at the corner, 10 ps down to
0.01 ps apart. Its power deck runs REF_IN through the refbuf into the detector at 50 MHz with FB
±50 ps about REF, the dcr on a supply of its own. Its F6 check runs the detector bench on a copy of
the arbiter that holds its decision for leads under 50 ps and fails unless the bench reads that
dead zone.

## Measured

Design-time headers (`benches/corners.py`), schematics with junctions and wire loads.
`python3 benches/measure/det.py --corner C --jobs 2`, no mismatch:

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| offset_ps (mean of the two ends) | −0.31 | +0.94 | −0.94 | systematic ≤ 10 |
| hold_ps | 0 | 0 | 0 | |
| spe_ps | 0.31 | 0.94 | 0.94 | 80 |
| meta_ps (bound: no failure down to 0.01 ps with the PFD's least width) | ≤ 0.02 | ≤ 0.02 | ≤ 0.02 | |
| pfd_min_pulse_ps | 279 | 372 | 220 | ≥ 150 at ff |
| pfd_reset_ns (later edge to both outputs low) | 0.400 | 0.534 | 0.317 | ≤ 0.6 at ss |
| pfd_rstb_ok | 1 | 1 | 1 | |
| refbuf_delay_ns (2 ns edges, worse edge) | 0.225 | 0.222 | 0.223 | ≤ 0.3 |
| refbuf_delay_fast_ns (0.2 ns edges) | 0.113 | 0.144 | 0.091 | |
| refbuf_hyst_mv | 45 | 47 | 40 | |
| r3_ok (150 ps pulses 1 ps apart, both orders, empty cycle) | 1 | 1 | 1 | 1 |
| f6_hold_ps (the F6 check's dead zone) | 89.1 | 91.9 | 80.6 | ≥ 50 |
| p_mw (refbuf and detector, 50 MHz) | 0.089 | 0.081 | 0.104 | 0.4 |
| p_refbuf_mw | 0.033 | 0.028 | 0.044 | 0.2 |

The arbiter resolves 1 ps in 106 / 137 / 76 ps at tt / ss / ff (UP and DN steps through 2 kΩ, the
later input's 50 % to the first of s1, s2 at VDD/2), and R3 passes with 150 ps pulses at ss and
fails with 130 ps there.

The refbuf's added jitter on a 2 ns edge, `python3 benches/measure/noise.py --corner ss --jobs 2`:
`refbuf_ps` 0.153 ps at ss against 0.3 (`pfd_ps` 0.317, `arb_ps` 0.048, `det_ps` 0.453; 325 s).
Its chain drives IN from an ideal source and loads REF with the PFD alone; the same chain run by
hand with IN through 1 kΩ and the 34 fF clock-pin load on REF gives 0.154 ps at ss, and without
them 0.114 / 0.106 ps at tt / ff (a script over noise.py's chain functions, not committed).

`python3 benches/measure/det.py --corner tt --plot docs/img/det_search_tt.png` draws the two
searches at tt.

![the detector bench's two searches at tt](img/det_search_tt.png)

### Static phase error under mismatch

`signoff sim signoff/secal.toml detector --corner C --samples 8 -j 2` (the seeds signoff draws):

| corner | spe_ps, 8 samples | threshold σ | hold_ps | CPU a sample |
|---|---|---|---|---|
| tt | 0.31 to 6.56 | 3.65 | 0 on every sample | 10.6 s |
| ss | 0.31 to 9.69 | 5.16 | 0 on every sample | 8.7 s |
| ff | 0.31 to 3.44 | 2.28 | 0 on every sample | 13.3 s |

At ss, `signoff sim signoff/secal.toml detector --corner ss --samples 30 -j 2`: `spe_ps` 0.31 to
11.56 ps (sample 10), threshold σ 4.97 ps, `hold_ps` 0 on 29 samples and −0.31 on one. The 30 runs
took 4 min 6 s of CPU, 4.1 minutes a corner on one core (2 min 9 s wall with two jobs, machine load
7). CI's sign-off run on commit f99c29b (30 samples at every corner, the seeds signoff draws): `spe_ps` 0.31
to 7.81 ps at tt, 0.31 to 11.56 at ss (sample 10), 0.31 to 5.94 at ff. The arbiter and PFD mismatch is 3σ = 15 ps against the budget's 40.

These figures are the detector alone with REF and FB driven alike (75 ps ramps through 500 Ω each).
At the top REF comes from the refbuf and FB from the divider's output stage, whose unequal edges
move the balance point; their own edges are not in `spe_ps`.

## Crossings

`python3 benches/measure/det.py --corner C --jobs 2`, once, outside CI:

| corner | spe_ps (a, b) | pfd_min_pulse_ps | pfd_reset_ns | refbuf_delay_ns | hyst_mv | r3_ok | meta_ps | p_mw |
|---|---|---|---|---|---|---|---|---|
| ss_cold (ss, 1.71 V, −40 °C, R and C high) | 0.94 (−0.31, +0.94) | 365 | 0.513 | 0.279 | 67 | **0** | 0.02 | 0.071 |
| ff_hot (ff, 1.71 V, 125 °C, R and C low) | 0.31 | 268 | 0.386 | 0.209 | 32 | 1 | ≤ 0.02 | 0.117 |
| tt_rc_high | 0.31 | 279 | 0.400 | 0.225 | 45 | 1 | ≤ 0.02 | 0.089 |
| tt_rc_low | 0.31 | 279 | 0.400 | 0.225 | 45 | 1 | ≤ 0.02 | 0.089 |

These cells hold no kit resistor or capacitor, so the passives' corners leave them as at tt.

Listed case: at ss and −40 °C the R3 bench misses (r3_fail 10). The mutex leaves its metastable
point with τ = 50 ps there (131 ps before it was LVT), so 150 ps pulses 1 ps apart end before the
latch is set; 165 ps pulses pass (`benches/retimer.sp` through `deck_r3`, by hand). In the loop the
PFD's least pulse at that corner is 365 ps, with which the arbiter resolves 0.03 ps (meta_ps 0.02),
and the detector bench's two ends lie 1.25 ps apart (`hold_ps` 0.63).

## Fault

`tests/faults/pfd_fb_eval_length.patch` draws the PFD's FB evaluation NMOS (XNdb1) at L = 1 µm
where its mirror on the REF side is 0.15 µm: DN rises late and the detector balances with FB about
100 to 220 ps early. On a copy of the tree with the patch applied (`patch -p1`, `make layout`),
`signoff sim signoff/secal.toml detector --corner C --samples 8 -j 2` misses the row at every
corner: `spe_ps` 140.3 to 146.6 ps at tt, 212.8 to 225.9 at ss, 97.8 to 102.8 at ff.

## Not done

- No layout; the wire loads stand for it.
- The meta window is only bounded (no failure down to 0.01 ps with the PFD's least width at tt,
  ss and ff); the arbiter's resolution time against input difference is not fitted.
- The dead-zone check's arbiter copy is behavioural (set pulses from B-sources), a test of the
  bench, not a circuit.
