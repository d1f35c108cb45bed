# Bang-bang detector and reference buffer

Cells `refbuf`, `pfd`, `arbiter`, `retimer` (leaves) and `bbpd` (parent: pfd, arbiter, retimer).
The detector follows the reference paper's section III.A: a tri-state PFD, a mutual-exclusion
arbiter with an output latch that holds the last decision, and a retimer of edge detectors and a
sampling flop on FCLK's falling edge. BBUP high means REF's edge came first (FB late: speed up).

## Topology and sizes

| cell | devices | circuit | why |
|---|---|---|---|
| refbuf | 6 (each m = 6) | input inverter (P 5 / N 1.6 um) whose output xs is held by a weak latch: the output inverter (P 1.26 / N 0.63) and a feedback inverter of long devices (P 0.45/0.4, N 0.45/1.3); every device six copies in parallel | 70 to 78 mV of hysteresis about VDD/2; once xs crosses the output inverter's trip point the latch regenerates, so a 2 ns edge costs ~0.15 ns beyond a fast one. m = 6 for the added jitter: the m = 1 cell gave 0.62 ps at ss on a 2 ns edge, the noise of xs over its crossing; six copies divide σ² by 6 at the same delay (docs/noise.md). A 6-device Schmitt gave 0.3 to 0.6 V and 0.45 to 0.55 ns |
| pfd | 26 | per side a dynamic D = 1 flop: node a precharged through two series PMOS (RST, input), pulled low by RST; node b evaluates through input and a in series; output inverter. Reset: NOR(bu, bd), one inverter at L = 0.3 (the delay), NAND with RSTB | the series PMOS keep RST from fighting the precharge; L = 0.3 sets the least width at 238 ps at ff and the reset at 0.50 ns at ss (L = 0.5 gave 0.61 ns at ss); RSTB low holds RST high |
| arbiter | 28 | NAND mutex (3x minimum, cross-coupled device at the stack bottom); inverters s1, s2 (P:N = 2:1); NOR SR latch with strong set NMOS (1.26) and weak hold NMOS (0.42); BBUP and BBDN buffered alike: two inverters on each latch node (P 1.68 / N 0.84, then P 8.4 / N 3.36), BBUP = lu, BBDN = ld | the decision must be made while UP and DN are both high (>= 150 ps); the inverters keep the latch's state off the mutex nodes (a latch driven from them gave ~1 ps of hysteresis); BBUP drives the DCR's ten NAND(PROP[k], BBUP) gates, whose load varies with the PROP word: the same first stage on both latch nodes keeps that load off the latch, and the second stage drives the largest load (~44 fF) with 112 ps rise and 97 ps fall (10-90 %) at ss, 74 and 61 ps at ff |
| retimer | 63 | fb = NOT FCLK; clr = NOR(x1, x2), a ~0.3 to 0.8 ns pulse after each strobe (x2 from an L = 1.5 inverter); NOR-latch edge detectors su, sd set by UP, DN and cleared by clr; three TSPC flops on fb's rising edge (FCLK falling): RUP = su AND BBUP, RDN = sd AND BBDN (the AND folded into the first stage), SGN = BBUP; static output inverters | the latches hold a pulse of any width to the strobe (no dead zone); TSPC keeps the flops small, dynamic for at most half an FCLK cycle |
| bbpd | 117 | pfd -> arbiter -> retimer; FB and FCLK are one net | |

Every internal net carries a wire-load capacitor of ~0.55 x its device capacitance (0.5 to 2 fF;
the refbuf's m = 6 nets 16.5 and 16.8 fF, from their device capacitance measured by AC over the
swing at tt), sized for an extraction factor of 0.65 as the ring's are; the cells are not drawn.

The m = 6 refbuf in the whole transistor loop: a 0.3 us probe of `benches/loop.sp` at tt (the same
deck with the m = 1 and the m = 6 refbuf, side by side, rusage) took 51 636 Newton iterations and
172 s of CPU against 50 087 and 168 s (+3 %): its faster REF edge; the device count is unchanged.

The detector has 117 MOSFETs, over the ~100 aimed at; the retimer's three flops with their
output inverters (39) are most of it. Dropping the output inverters would save 6 at the cost of
outputs that float while FCLK is high.

## Benches

- `benches/detector.sp` (signoff bench `detector`, row `static_phase_error`): the detector in a
  bang-bang search of its own, from both sides (design review F6). REF and FB are 50 MHz
  tanh-of-sine edges (60 ps 10-90 %) through 500 ohm; FB is also FCLK. FB lags REF by d (1 V =
  100 ps). Two successive approximations run one after the other in one transient, so on one
  mismatch sample: search a starts at +50 ps, search b at -50 ps. Cycles alternate between a
  preset cycle (FB 500 ps late for a, early for b), which leaves the detector holding that
  side's decision, and a test cycle at the search's tau; after each test's strobe SGN moves tau
  against itself by 80 ps x 0.5^j (ten tests a search: reach +-160 ps about the start, last step
  0.16 ps). A detector that decides in every cycle ends at the same point from both sides; one
  that holds its decision over a dead zone [o - D, o + D] is always tested from the held side, so
  a ends at o - D, b at o + D, and `spe_ps` reads |o| + D. Prints `thr_a_ps`, `thr_b_ps` (> 0:
  balance with FB late), `threshold_ps` (their mean), `hold_ps` (half their distance), `spe_ps`
  (the larger magnitude) and `a_moved_ps` (0: search a was frozen while b ran). BBUP carries the
  DCR's load (below); BBDN the retimer's only, as in the loop. reltol 1e-4 (with the default, the
  step placement on the smooth edges moved a decision by up to 4 ps); largest step 100 ps (against
  50 ps the ends moved by at most 0.31 ps on three mismatch samples, in 0.7 of the time; 200 ps
  moved them by up to 0.9 ps). 41 cycles; 25 to 35 s a run with the machine shared.
- BBUP's load in the decks (`detector.sp`, `retimer.sp`, the power deck of `det.py`): the DCR's
  ten NAND(PROP[k], BBUP) gates as ten minimum NAND2 (P 0.84, N 0.84 in series, BBUP's NMOS next to
  the output) lumped into one of ten times the width, with every PROP bit high, the largest load:
  22 fF against 14 fF with every bit low (charge drawn from an ideal 100 ps ramp, tt); each output
  on ~2 fF of leg gate; and 20 fF of wire to the bank. The wire and the NAND sizes are estimates
  until the DCR reports its BBUP input capacitance (the DCR's branch still had one BBUP inverter,
  P 4 / N 2 um, when this was written).
- `benches/retimer.sp` (design review R3): arbiter and retimer driven by UP and DN pulses 150 ps
  wide (50 % to 50 %, 40 ps edges) that rise and fall 1 ps apart, FCLK rising with them and
  falling 10 ns later. Five cycles: UP first, DN first, DN first, UP first, no pulses. Checks BBUP
  5 ns before each strobe (settled) and RUP, RDN, SGN after it; prints `r3_fail` and `r3_ok`.
- `benches/measure/det.py`: the record for `benches/secal.py blocks`; CLI
  `python3 benches/measure/det.py --corner tt`. 38 to 46 s a corner with 2 jobs.

## Measured

Design-time headers (`benches/corners.py`), schematic with wire loads, final cells.

`python3 benches/measure/det.py --corner C` (no mismatch; 104 to 130 s a corner with 2 jobs on
the shared machine; arbiter with the BBUP and BBDN buffers, BBUP on the DCR's largest load). The refbuf's
rows and p_mw are from the m = 6 refbuf (commit 83b9797: `python3 benches/measure/det.py --corner C
--jobs 2 --dir build/refbuf/det`, 88 to 95 s a corner); that run gave every other row of this table
again to the digits shown.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| offset_ps (mean of the two searches' ends, nominal) | -0.47 | -0.00 | -0.78 | systematic <= 10 |
| offset_a_ps, offset_b_ps (from +50 ps, from -50 ps) | -0.47, -0.47 | -0.16, +0.15 | -0.78, -0.78 | |
| hold_ps (half their distance) | 0.00 | 0.16 | 0.00 | (one last step, 0.16) |
| spe_ps | 0.47 | 0.16 | 0.78 | 80 |
| meta_ps (window wrong or unsettled, PFD-width pulses) | <= 0.02 | <= 0.02 | <= 0.02 | |
| pfd_min_pulse_ps | 307 | 409 | 238 | >= 150 at ff |
| pfd_reset_ns (later edge to both outputs low) | 0.38 | 0.50 | 0.29 | <= 0.6 at ss |
| pfd_rstb_ok | 1 | 1 | 1 | |
| refbuf_delay_ns (2 ns input edges, worse edge) | 0.249 | 0.272 | 0.236 | <= 0.3 |
| refbuf_delay_fast_ns (0.2 ns edges) | 0.103 | 0.121 | 0.084 | |
| refbuf_hyst_mv | 78 | 71 | 70 | |
| p_mw (refbuf + detector, 50 MHz) | 0.053 | 0.049 | 0.059 | 0.2 (refbuf), 0.4 (with detector) |
| p_refbuf_mw | 0.021 | 0.019 | 0.024 | |
| r3_ok (150 ps pulses, 1 ps apart, both orders, empty cycle; BBUP on the DCR load) | 1 | 1 | 1 | 1 |
| f6_hold_ps (the bench's dead-zone check, below) | 83.6 | 97.8 | 76.3 | >= 50 |

BBUP and BBDN edges with BBUP on the largest DCR load (hand bench: arbiter and retimer, UP and
DN 300 ps pulses 1 ps apart; 10-90 % and from the leading input's 50 % point):

| | tt | ss | ff |
|---|---|---|---|
| BBUP rise / fall (ps) | 90 / 73 | 112 / 97 | 74 / 61 |
| BBDN rise / fall (ps), retimer load | 36 / 31 | 47 / 38 | 30 / 27 |
| leading edge to BBUP rise / fall (ps), inputs 1 ps apart | 364 / 273 | 468 / 350 | 288 / 218 |
| the single output inverter before: BBUP rise / fall (ps) | 344 / 238 | 395 / 342 | 311 / 178 |

The rise takes one latch stage more than the fall (lu rises after ld falls) in both outputs alike;
both are settled some 9.5 ns before the strobe.

`python3 benches/measure/det.py --corner tt --plot docs/img/det_search_tt.png` draws the two
searches at tt.

### The bench against a dead zone (design review F6)

`python3 benches/measure/det.py --corner tt --hold TD` runs the detector bench on a copy of the
arbiter that holds its last decision for leads under TD: the mutex and its buffers are replaced by
set pulses s1 = UP AND UP(t - TD) AND NOT DN AND NOT DN(t - TD) (and the mirror), so the latch is
set only when the winner leads by more than TD plus its own set time. The same copies on the
previous bench (one search from 0, 36 cycles of steps shrinking from 30 ps by 0.75), by hand:

| hold copy | dead zone found (thr_a, thr_b) | spe_ps, this bench | spe_ps, previous bench |
|---|---|---|---|
| TD = 30 ps | -65.2, +62.7 | 65.2 | 37.6 (ended inside the zone) |
| TD = 50 ps | -83.6, +83.6 | 83.6: fails the row | 76.2: passed the row |
| TD = 100 ps | -109.8, +109.8 (the reach) | 109.8: fails the row | 104.2 |

`benches/measure/det.py` (so bench `blocks`, at every corner) runs the TD = 50 ps copy as well and
fails when the bench reads its dead zone (`f6_hold_ps`, half the distance between the two ends)
under 50 ps: 83.6 at tt, 97.8 at ss, 76.3 at ff (the latch sets faster at ff, so the zone is
narrower).

### Static phase error under mismatch

`signoff sim signoff/secal.toml detector --corner C --samples 8 -j 2` (the seeds signoff draws for
samples 1 to 8; 38 to 66 s a run with the machine shared, two at a time):

| corner | spe_ps, 8 samples | worst | thr_a vs thr_b (hold_ps) | limit |
|---|---|---|---|---|
| tt | 0.16 to 2.66 | 2.66 | within 0.16 | 80 |
| ss | 0.78 to 4.22 | 4.22 | within 0.31 | 80 |
| ff | 0.16 to 2.03 | 2.03 | within 0.31 | 80 |

At the worst corner, `signoff sim signoff/secal.toml detector --corner ss --samples 30 -j 2`: spe_ps
0.16 to 6.09 ps (sample 15), threshold sigma 2.87 ps, thr_a and thr_b within 1.24 ps of each
other on every sample (hold_ps at most 0.62, sample 27; within 0.31 on 29 of 30). 31 to 49 s a
run, 39.5 s mean, two at a time on the shared machine (load 7 to 11): 90 runs are ~60 core-minutes,
within 15 minutes on four cores. The previous deck took ~1.25 times as long a run (40 s against
32 s side by side at tt).

The two searches end within a few last steps (0.16 ps) of each other on every sample: the
detector decides in every cycle, with no hold (the largest difference, 1.24 ps, is the size of the
ends' movement with the time step). With sigma 2.87 ps at ss (30 samples), 3 sigma of the arbiter
and PFD mismatch is about 9 ps against a budget of 40. Frequency detection: FB at 40 MHz
gives SGN = 1 in every cycle, FB at 60 MHz SGN = 0 (hand run, tt, before the buffers).

## Not done

- refbuf added jitter (budget 0.3 ps rms) is measured by `benches/measure/noise.py` (2 ns input
  edges): 0.215 / 0.255 / 0.215 ps at tt / ss / ff (docs/noise.md); its power with 2 ns input
  edges (crowbar current while IN crawls) is not a bench figure: a design-time deck gave 35 to 56
  uW with 10 fF on OUT.
- The meta window is only bounded (no failure down to 0.01 ps apart with the PFD's least pulse
  width); the arbiter's resolution time against input difference is not fitted.
- No layout; the wire loads stand for it.
- BBUP's load is an estimate (ten minimum NAND2 inputs, every PROP bit high, plus 20 fF of wire)
  until the DCR reports its BBUP input capacitance; a larger figure goes into the three decks'
  load and the buffer's second stage is checked again at ss.
- The dead-zone check's arbiter copy is behavioural (set pulses from B-sources), a test of the
  bench, not a circuit.
