# Design failures

## Model: FCLK and PSC logic stayed unknown after reset
- Cause: the harness started `rst_n` at 0 with no edge. FCLK and PSC do not run in reset, so their
  `rst_sync` flops (`posedge clk or negedge rst_n`) never saw an event, and every DCR input was X
  when the ring started (the code-range assertion fired at 280 ns).
- Fix: `model/secal_model.sv` drives `rst_n` from X to 0 at 1 ns, a real falling edge, as a
  power-on reset does.

## Model: Verilator read `1.0e3*$realtime` in whole time units
- Cause: Verilator 5.046 evaluates `$realtime` inside a product as an integer count of the time
  unit (1.235 ns × 1000 gave 1000), so recorded edges were rounded to 1 ns.
- Fix: the models read the time through a function, `now()`, that copies `$realtime` to a real
  variable first.

## Model: Icarus rejected the shared random-number package
- Cause: Icarus 13 does not accept `inout` arguments of functions, which a package-level generator
  with caller-held state needs.
- Fix: `model/secal_rng.svh` is included in each model and keeps its state in the module.

## Model: Icarus `$isunknown` flagged known DCR codes
- Cause: in the harness's code check, `$isunknown` of a concatenation of port nets returned true
  for fully known values (Icarus 13).
- Fix: the check uses the XOR reduction `^{...} === 1'bx`.

## Logic: `small` and `big` as signal names
- Cause: `small` is a SystemVerilog keyword (charge strength); Icarus stopped with a syntax error in
  `band_search` and `lock_detect`.
- Fix: the signals are `near` and `far`.

## Logic: lock never declared after the transfer (cold start)
- Cause: the transfer stops once the mean proportional correction is under one LSB; the 0.3 to 0.4
  LSB left biased the signs (a pair every five or six cycles), and with β the tail is α/β = 1024
  cycles, so |y| of the ALGC stayed above 2^-5.
- Fix: in TRACK, until lock, transfer windows of 32 cycles go on (`seq`).

## Logic: ALGC settles above the lock threshold with γ1 = 2^-3, γ2 = 2^-4
- Cause: near lock the proportional step falls to the size of the first-order dither (PSC runs only
  N/8 times REF), the signs come in pairs and runs, and |y| sat at 0.03 to 0.05 against 2^-5 =
  0.031: lock at 8 to 19 µs, or never, depending on N.
- Fix: defaults γ1 = 2^-4, γ2 = 2^-5 (more averaging; eq. 7 gives 5e-4 for alternating signs), and
  lock on a block of 16 cycles with |y| ≤ 2^-5 in which at least 3/4 change sign. Open: γ1, γ2, g_min
  and the wake gain are to be set in the model with the measured ring noise.

## Logic: wake gain loaded with the wrong sign
- Cause: `algc` loaded y1 = y2 = +2^-k at wake (and +1 at capture); with a negative sign y passed
  through 0, g fell to ~0.4 and the proportional step (1.3 %) could not hold a ring that drifted
  1.5 % in standby: the phase ran away by 9 ns.
- Fix: `init` and `load_wake` take the sign of the current e.

## Logic: transfer windows rang after wake
- Cause: PULLIN went straight to 8-cycle transfer windows while the phase still slewed; each window
  moved the whole proportional step into I and I swung ±25 LSB.
- Fix: PULLIN → CAPTURE (first sign change) → XFER, as at cold start; a window whose net imbalance is
  within two signs counts as converged (its resolution).

## Logic: `lock` high for six REF cycles after a write of N
- Cause: the pin followed `seq`'s lock through two crossings (restart to FCLK, lock back to REF).
- Fix: the pin is also gated by restart in REF.

## Divider: charge sharing in the TSPC first stages made the /2-/3 skip
- Cause: the first cut put the clocked PMOS at VDD in each TSPC stage 1, above the data PMOS
  (fa: CK, syncb, z, q1 in series). While CK was high and q1 fell, the stack's precharged internal
  nodes shared their charge onto xa, xa rose past the stage-2 NMOS threshold and q1 pulsed high in
  the same CK phase: at N = 10, 1.6 GHz, tt the period came out 8 CK, not 10.
- Fix: the clocked PMOS sits next to the dynamic node in every stage 1 (divider and prescaler),
  so the stack is cut off from it while the clock is high.

## Divider: the half flag G rippled too slowly for the /3 decision and the retimer
- Cause: G was a C2MOS /2 clocked by j1 through an inverter: CK -> q1 -> pb -> p -> j1 -> j1b -> G
  took ~440 ps at tt, and both the low half's first-cycle /3 (MC = j1*N0*G, sampled one CK after P
  rises) and the retimer need G within one CK. At 1.6 GHz tt the odd N lost their /3 (N = 11, 13,
  15 gave N-1) and at 2.08 GHz even N were off by one too.
- Fix: G is a negative-edge TSPC /2 clocked by j1's precharged stage-2 node y1, which falls one gate
  after P at the start of each half. For that, j1 may be high in one cycle per half only: N = 16 now
  counts K = 3 cycles per half with two /3 cycles (8 = 3 + 3 + 2) instead of four /2 cycles, and fb
  loads MC while SYNC is low so that the gated first cycle is a /3 when N = 16. tt then works to
  1.84 GHz, ss to 1.38 GHz, ff to 2.3 GHz (benches/measure/div.py).

## Ring: a long-channel ring missed the top band
- Cause: the first ring used L = 0.3 um for every device. The PMOS |Vt| (~0.8 to 1 V) leaves about
  0.6 V of overdrive at VR = 0.85 VDD, and the bare top band ran at 0.65 GHz at tt, far under the
  1.35 GHz (bare) that 880 MHz at ss needs after the 0.65 wire-load factor.
- Fix: PMOS at L = 0.15 um, NMOS at 0.25 um (the longest that keeps R6 at ss): bare top band
  1.8 GHz at tt.

## Ring: floating band-capacitor plates set the frequency by their history
- Cause: a band unit is a MIM capacitor with a PMOS switch to VDD. With the switch off, the plate
  floated, its DC level set only by leakage. From a DC start it sat at VDD, swung above VDD, and the
  drain-to-well diode clamped it: the same code ran at 1249 MHz from a DC start and 1269 MHz from
  0 V (band 15, tt), and crept by 0.3 % over 20 ns.
- Fix: a 200 kohm xhigh-poly resistor from each plate to VSS. An off plate averages 0 V and
  swings inside the rails, whatever the start. The cost is 9 uA per switched-on plate (0.5 mW at
  band 0, 0.1 mW near 800 MHz). The residual settling has a time constant of about 9 ns.

## Ring: NMOS-varactor bands were too weak
- Cause: we tried NMOS inversion capacitors with BAND_T on source and drain (no switch, no floating
  node). Off, they keep their overlap and depletion capacitance, about a third of the on value. The
  band ratio fell to 1.9 and the top band lost 40 %.
- Fix: back to MIM units with switches and plate resistors (above).

## DCR: the triode legs make the fine LSB vary 7:1 across the code
- Cause: each leg carries g * (VDD - VR). Under light starving, VDD - VR falls from ~0.26 V to
  ~0.12 V across F = 0..255, so a code's current, and its frequency step, falls with the code.
  Measured at tt, band 8: 0.22 % of f per code at u = 0, 0.07 % at mid-code, 0.03 % at u = 255.
  A base of 176 units (LSB 0.14 % at u = 0, tt) left the top two bands overlapping by only 17 % at
  ss. A base of 130 units gives 42 % there, but 0.22 % at u = 0.
- Fix: not made. The architecture fixes triode legs, so the cell keeps them: base 130 units,
  trading LSB for span and overlap (locked rows). We tested a current-steering fine bank
  (saturated PMOS sources on a mirrored gate bias, with series switches) as a proposal: see
  `docs/osc.md`.

## osc.py: CK crossings were too coarse to time a 0.07 % step
- Cause: at 50 time points a cycle, the output buffer's edges (~50 ps) fall between points.
  Interpolated CK crossings scattered by ±0.3 % from cycle to cycle.
- Fix: the bench times the ring's differential output p3 - n3, whose slow edges interpolate to
  about 1e-5. The CK period over the same window must agree: `ck_err_max` is 4e-4 or less.

## DCR: the enable was slow
- Cause: a minimum inverter drove the 800 um header gate and the base gate (~1.4 pF), so VR took
  ~10 ns to rise after DCR_EN.
- Fix: the DCR_EN inverter is now 3/6 um.

## Detector: a 6-device Schmitt trigger made the reference buffer slow
- Cause: the classic Schmitt (two stacked pairs and two feedback devices) gave 0.3 to 0.6 V of
  hysteresis and, on a 2 ns input edge, 0.45 to 0.55 ns of delay (budget 0.3 ns): its stacked
  devices switch weakly while the input crawls through the trip point.
- Fix: `cells/refbuf.spice` is a wide input inverter whose output is held by a weak latch (the
  output inverter and a long-channel feedback inverter). At P 3 / N 1 um it still took 0.36 ns at
  ss; at P 5 / N 1.6 um with shorter feedback devices: 71 to 78 mV of hysteresis, 0.25 to 0.29 ns
  on a 2 ns edge at every corner.

## Detector: the arbiter's output latch missed decisions inside a +-30 ps band
- Cause: the first arbiter (NAND mutex, Seitz filter, AOI latch set only while the other input is
  high) drove the BBUP load from its latch and fed the grants from minimum filter devices; the
  grant arrived after the PFD had ended the UP/DN overlap, so for offsets within about +-30 ps the
  latch kept its previous decision (a dead zone that read as a 25 to 37 ps offset).
- Fix: buffered latch outputs, then (below) a faster set path.

## Detector: 150 ps pulses 1 ps apart were not resolved (R3 bench)
- Cause: with the Seitz filter and the AOI latch the decision took ~180 ps for 1 ps at tt, and a
  latch driven straight from the mutex nodes loaded them by its state (about 1 ps of hysteresis).
- Fix: `cells/arbiter.spice`: mutex NANDs at 3x minimum, inverters between the mutex and a NOR
  latch with strong set devices. `benches/retimer.sp` passes at tt, ss and ff.

## Detector: the retimer's clear pulse was a runt
- Cause: clr = NOR(x1, x2) with x2 from an L = 0.5 inverter was ~100 ps wide and reached ~1.1 V;
  the edge detectors were never cleared, so RUP stayed high in a cycle with no UP pulse (found by
  the fifth, empty, cycle of the R3 bench).
- Fix: x2's inverter at L = 1.5, the NOR's PMOS and the detectors' clear NMOS doubled.

## Detector bench: pulse sources and numerical noise
- Cause: (1) ngspice stopped with "timestep too small" on a pulse source whose period was
  20.001 ns (FB swept against REF by a period offset). (2) With smooth tanh sources (no
  breakpoints) and reltol 1e-3, the step placement on an edge moved the decision by up to 4 ps,
  which looked like hysteresis of the detector (the search ended 1 to 8 ps apart from three starts).
- Fix: `benches/detector.sp` runs a successive-approximation search in one transient (tau on a
  capacitor, tanh-of-sine edges) with reltol 1e-4; starts at -50, 0 and +50 ps now agree within
  0.2 ps at every corner.

## Logic: the ALGC's gain settled near 2^-5, not g_min (bandwidth ~15 MHz)
- Cause: the second stage took e·|y1| (the paper, III.B). A mean sign m, which the proportional
  path needs to hold a residual frequency, gives it a mean of m·|m|, and random-looking signs
  (the first-order dither once the step falls to about one LSB) give about γ1/2: the gain found
  its level where the step equals the dither, g ≈ 2^-5, and the lock threshold 2^-5 was met only
  by chance (lock 8 to 14 µs, relock 3 to 11 µs).
- Fix: a dead zone on |y1| feeds the second stage (|y1| < 1/4 falls to g_min, 1/4 to 1/2 holds,
  ≥ 1/2 in a run rises geometrically); g reaches g_min (bandwidth 1.4 to 2.4 MHz).

## Logic: first dead-zone ALGC rose linearly: gain surges to 0.5 after lock
- Cause: with x2 = 1 on a run, y2 rose by γ2 a cycle for as long as |y1| (γ1 = 2^-4, ~11 cycles
  of memory) stayed over 1/2, so a residual that the descending gain could no longer hold threw g
  from 2^-8 back to 0.5: the phase swung ±150 ps and the transfers read the swing as frequency.
- Fix: the rise is geometric (x2 = 4·y2, ×1.19 a cycle) and only while the run goes on (the
  current sign equals the last).

## Logic: a transfer window left open by standby finished 256 cycles after the wake
- Cause: transfers now run in TRACK, so standby could come mid-window; the window's counter ran on
  from its old count against the wake's shorter window length and wrapped, then moved a 256-cycle
  sum into I (−22 LSB).
- Fix: a hold (standby, open loop) drops an open window; a start always reopens it.

## Logic: clearing y1 at each transfer lost lock for good
- Cause: tried to drop the bias the ALGC remembered once the transfer had moved it into I; with a
  transfer every ~25 cycles, y1 never reached the run threshold and a slewing loop was never seen:
  several runs never relocked.
- Fix: reverted; the transfer windows open only once their last move is in the DCR instead.

## Logic: faster descent (γ2 = 2^-3, or doubled above 1/4) and the ramp outside pull-in
- Cause: the gain fell faster than the transfer windows could measure the residual: surges, and
  two runs that never locked (γ2 = 2^-3); the ramp (I following the proportional correction) in
  XFER and TRACK counted the same bias twice with the windows (overshoot of 8 LSB).
- Fix: γ2 stays 2^-4; the ramp runs only in pull-in, at most 6 cycles; the descent through
  acquisition became the transfer schedule (1, 2^-2, 2^-4), stepped by windows that held the phase.

## Logic: transfer windows counted an old bias (I and PROP words still crossing)
- Cause: the DCO word needs ~5 FCLK cycles to reach PSC. A window opened right after a transfer,
  or right after a gain load, summed e·P for the new word while the DCR still ran the old one:
  the g = 2^-2 windows erred by up to a third of a step and the loop surged after lock.
- Fix: a window opens only once a word taken after the last I move or gain load has been
  delivered (`xload`, then the crossing not busy).

## Logic: the wake began with the pre-standby PROP word (relock 3 to 6 µs with drift)
- Cause: the wake gain was loaded when FCLK restarted; its PROP word reached the DCR ~7 cycles
  later, while a ring that had drifted 2 % ran away at g_min's step (phase −3.9 ns).
- Fix: the wake gain is loaded on entry to standby, and the acknowledge waits until its word is
  in the DCR.

## Logic: the pull-in ramp overshot (−48 LSB for a 27 LSB drift)
- Cause: a phase offset of one CK plus a drift in the same direction kept the sign held for ~13
  cycles; at 4 LSB a cycle, with ~5 cycles of latency on I, the ramp ran far past the drift.
- Fix: at most 6 ramp cycles (3/4 of the step, the most a 2 % drift needs); the first transfer
  window takes the rest.

## Logic: after the resync, the ramp acted before the PROP word was in the DCR
- Cause: the proportional word is off during the search and the resync; the first cycles of pull-in
  ran with no proportional step, the sign held and the ramp moved I 24 LSB the wrong way.
- Fix: pull-in waits for the PROP word's delivery after a resync (not after a wake, whose word
  was delivered before the standby acknowledge).

## Logic: lock at y2 ≤ 2^-4 let the phase reach 250 ps (before the transfer schedule)
- Cause: with the blind exponential descent the residual frequency was not yet measured when g
  crossed 2^-4; the gain surged after lock.
- Fix: lock at 2^-4 became sound once the gain is stepped by transfer windows that held the
  phase and lock needs no ALGC run in its block: the largest phase error after any lock or relock
  in the model is 62 ps (8 seeds, N = 10 to 16, drifts 0 to ±2 %, with and without ring noise).

## Model: the monitor's latency counted its own arming
- Cause: the monitor scenario moved the oscillator ~150 REF cycles after lock, before the monitor
  armed (one full window after lock, R12): the figure was the arming time plus the latency
  (398 to 478 cycles), falling as the move was delayed.
- Fix: the scenario waits for STATUS.armed before the move; the monitor also compares a sliding
  256-cycle count every 128 cycles (255 cycles worst).

## Monitor: false phase flags at g_min
- Cause: at g_min a residual of 1/64 LSB needs a sign mean of 1/4, the phase threshold (64 of 256);
  the block that held the post-lock descent was compared at arming; with ring noise the locked
  loop's imbalance reaches ~80.
- Fix: a RUP/RDN block is compared only if it began armed; a last 128-cycle transfer window at
  g_min; phase threshold 128 (a sign mean of 1/2 held over a block).

## Loop bench: the co-simulated logic stayed unknown, the ring ran at band 0, code 0
- Cause: the whole-loop deck held `rst_n` low from time 0. The RTL's asynchronous-reset flops act
  on a falling edge, and FCLK and PSC do not run in reset, so no flop of those domains was ever
  reset: every DCR and band input stayed unknown, the bridges drove them to mid-rail, and the
  ring sat at 310 MHz for the whole 14 µs run (`benches/secal.py loop --corner tt`).
- Fix: `rst_n` starts high for 1 ns and falls, as a power-on reset does; the reset code (band 8,
  F = 128) then gives 587 MHz at tt within 0.1 µs.

## Loop bench: 12 µs of the whole transistor loop took about 55 minutes
- Cause: ~450 kit MOSFETs (BSIM4) evaluated 3.9 times a time point, ~30,000 points a µs at a
  25 ps step: about 1 ms of device evaluation an iteration on a shared machine (ngspice `rusage`).
- Fix: device bypass (`bypass=1`: load time 36 s against 58 s on a 0.4 µs probe run side by side),
  KLU, `reltol=2e-3`, a 40 ps step (a ring and DCR probe at 616 MHz read 0.25 % slow against a
  10 ps step; the loop takes that up in its code), and the run stops 1.5 µs after the lock pin
  rises. A corner still took 36 to 68 minutes with three corners running at once: over the
  architecture's 30 minute budget (listed in signoff/pending).

## Logic: no relock at N = 15, 16 on the measured tt oscillator table (gain surge after lock)
- Cause: the ring's code-to-frequency curve is concave (one code 0.22 % of f at u = 0, 0.03 % at
  the top). The transfer window at g = 1 moves I by the mean code correction of a ±32 LSB step,
  which on a concave curve reads high by (f''/2f')·s²·(1 − m²): 5 to 7 LSB on this ring. The
  window at 2^-2 (step 8 LSB) then barely held and left up to ~1 LSB; in TRACK the gain fell at
  γ2 a cycle before a window could measure that, the loop slewed after lock, the ALGC surged to
  ~2^-2.4 and the phase passed 100 ps (relock counted as never: N = 15 seed 4, N = 16 seeds 2
  and 8, +2 % drift). The synthetic tables are nearly linear: no bias, no surge.
- Fix, made in commit 3b1d587 and taken back out of this release: the whole transistor loop of
  that release was run with the logic before it, so the release keeps that logic and the relock
  row stays open. The fix: in TRACK the gain does not fall until a first window at the entry gain 2^-4 has held
  (`algc.no_fall`); the windows at g = 1 and 2^-2 are 8 cycles (a repeat costs less); the
  pull-in ramp runs in batches of 6 cycles, another batch when the run still holds after one
  (a −2 % drift at fine code ~170 is ~46 LSB: one capped batch left the phase slewing ~0.7 µs).
  Relock 1.72–2.22 µs on the tt table, 1.62–1.72 µs synthetic.

## Logic: first window at g = 1/2 instead of 1 (schedule 1/2, 1/8 or 1/2, 1/4, 1/8)
- Cause: tried to cut the g = 1 window's bias by 4. Windows at 2^-3 (4 LSB, 0.16 % where a code
  is 0.04 %) did not hold a drift's remainder in the flat part of the curve and repeated, and
  TRACK at 2^-5 could not hold what was left: relock 2.1 to 6.7 µs (tt) and 2.1 to 2.3 µs
  (synthetic); a third window costs ~0.4 µs.
- Fix: reverted; the schedule stays 1, 2^-2, TRACK at 2^-4.

## Logic: fixed curvature correction of the g = 1 window, and half transfer at g = 1
- Cause: subtracting 3 or 5·(P/1024)² LSB from the g = 1 window (the tt bias) helped some tt runs
  and broke others (N = 16 2.56 µs) and the synthetic tables, whose curve is nearly straight
  (relock up to 2.8 µs); moving I by half the g = 1 mean left drifts unfollowed (up to 4.8 µs).
  The bias depends on the corner's curvature: no fixed number fits.
- Fix: none kept; the window at 2^-2 takes the bias out.

## Logic: skipping the g = 1 window after a pull-in ramp, and other schedule trials
- Cause: the ramp's own error (up to a batch) is not held by the 2^-2 step: relock 2.9 to 4.9 µs.
  Other trials that lost: a 16-cycle window at g = 1 (2.96 µs), 16-cycle windows at 2^-2 with
  the batched ramp (2.62 µs), batches of 4 ramp cycles (2.16 µs), a ramp of 1/4 of the step in
  batches of 3 (2.28 µs, tt; better on the synthetic tables).
- Fix: reverted each (trial builds with temporary defines, both tables at once by
  `build/closure2/both.sh TAG`; run folders `build/closure2/{m,s}_TAG`).

## Logic: band search aimed at fine code 96 instead of 128 (one trial, reverted)
- Cause: tried to leave the lock code lower on a concave curve (more room for a +2 % drift, as on
  the tt table scaled by 1.15 where code 198 drifts past 255). With the search's one band step
  in nominal LSBs, some N then landed where the false position no longer converged: no lock at
  N = 11 (tt and ×0.85) and no relock at N = 12, 14 (tt), N = 14, 15 (×1.15).
- Fix: reverted; the search needs its band step and preset from the measured counts, not a
  shifted aim (open).


## Benches: design-time oscillator figures differ from the sign-off run's by about 1 % at ss and ff
- Cause: under `signoff`, ngspice runs with signoff's own `.spiceinit` (`ngbehavior=hsa`,
  `ng_nomodcheck`, `norefvalue`); the design-time runs of `benches/measure/*.py` (header from
  `benches/corners.py`) ran with no compatibility mode. Same cells, same model files: band 0 at ss
  read 215.8 MHz by hand and 218.2 MHz in the sign-off run, and the model's cold lock at ss moved
  from 9.86 µs to no lock at N = 10 in one run; tt was unchanged.
- Fix: none yet. Design-time runs should take the same settings as the sign-off run before their
  figures are quoted; until then every figure in the README names its run.
- Found since: signoff's `ngbehavior=hsa` changes the kit's NMOS at L = 0.25 µm against no mode
  (drain current +7.2 % at ss, −2.8 % at ff, equal at tt and at L = 0.15); the ring runs 1.3 % fast
  at ss under it. `benches/secal.py` now writes signoff's `.spiceinit` lines for runs by hand; the
  stand-alone commands of `benches/measure/*.py` still lack them (open).

## Logic, model and corners (design review F1 to F20)

## Model: the development DCR record of ratio 0.9 with a 1.4 ns lag did not lock
- Cause: the model's proportional weight divides the measured ratio by the mean step of VR's lag
  alone; a ratio of 0.9 over a 1.4 ns lag (whose own mean is 0.72) gave legs of weight 1.25, and at
  tt N = 10 and 16 the locked phase reached 107 ps.
- Fix: the model takes the DCR bench's ratio with VR free on the ring's load (`prop_free_ratio`,
  the step as the loop uses it), whose mean already holds VR's lag; the ratio with VR held
  (`prop_ratio`) is the DCR's own part and the bench's row.

## Logic: relock up to 7.4 µs once the development tables were drawn around the measured ring
- Cause: the search aimed at fine code 128 of a concave fine curve and left lock codes at 177 to
  201, where a −2 % drift in standby ran the fine code into its rail.
- Fix: the search works on the DCR's fine curve made linear (a table from the tt ring's band 8; ss
  agrees within 3 %) and aims at its middle, fine code ~70.

## Logic: the strict 2 % stop took five windows at N ≤ 12 with the old aim
- Cause: false position on the nominal LSB scale converged slowly on the concave curve.
- Fix: the linearised search; tt now uses at most 4 windows.

## Logic: a gain surge after lock (tt N = 12, ss N = 13: 105 to 109 ps)
- Cause: TRACK entered at 2^-4 with 1.5 LSB of the transfer left, once lock codes sat where the
  ring's gain is nominal.
- Fix: TRACK from 2^-5, after an added 2^-4 window.

## Logic: the g = 1 transfer window moved a right retained integrator by 4 to 7 LSB
- Cause: on the concave curve the window's mean proportional correction is biased; a relock with
  no drift failed.
- Fix: a dead zone of a quarter step on the mean that is applied.

## Logic: a rail band move at ss N = 16 re-centred the integrator in nominal LSBs
- Cause: the 2^-2 windows then wandered; lock took 15.8 to 18.4 µs.
- Fix: re-centre through the linearised curve and restart the transfer schedule at g = 1 (10.6 µs).

## Logic: trials that lost (reverted)
- A lock threshold of 2^-5 (relock +0.8 µs, one failure left); U normalised from the curve's slope
  (no effect at the aim); S − 1 in TRACK (relock 5.5 µs, lock 20.7 µs); TRACK after an unheld 2^-2
  window (3.2 µs). Icarus has no unpacked-array localparams, so the curve's tables are case
  functions; `windows` with SETTLE = 1 trips Verilator's UNSIGNED lint and runs with 2.

## Logic: a loss-of-lock run of 24 equal signs dropped healthy loops
- Cause: F16's noise-free figure; with ring noise a healthy loop at g_min makes runs of up to 41
  (126 false losses in 116 runs).
- Fix: 44, measured with noise; 3/4 of it from 16·g_min and 1/2 from 32·g_min (1/4 from 32·g_min
  and 3/4 from 8·g_min dropped a healthy loop on the tt table).

## Logic: without a gain rule, a +1 % step held lock at g ≈ 0.85 with 2.6 ns of error
- Cause: the run rule sees alternating signs once the gain is high.
- Fix: lock also falls when the gain stays above 2^-2 for 8 cycles (2^-1 let N = 10 cold locks
  hold 137 ps). It still drops one healthy loop in 137 runs without ring noise: the swing at a
  gain follows the ring's fine gain (F17).

## Logic: the watchdog's FCLK reset took a stale search result from REF
- Cause: only the FCLK domain was reset; the REF side handed it the last search count: wrong
  band, relock 20 µs.
- Fix: the REF ends of FCLK's crossings and the search windows are reset with it; the PSC domain
  is not (resetting it changed the DCR code off a PSC edge: R4's assertion fired).

## Logic: the codes-valid bit cleared on the restart level
- Cause: a code preset written in restart could never set it.
- Fix: cleared as restart begins.

## Logic: a search window counted on the reset code after the watchdog's restart
- Cause: the watchdog's domain reset returned the DCO word's search tag and its crossing's FCLK
  side to their reset state; the crossing sent its word again and the tag turned at PSC, REF took
  that for a new search code and started a window, and the search's first code then moved the DCR
  during the count (model assertion in the stopped-clock runs at every corner). A search cut by a
  second restart left its window running the same way.
- Fix: the tag and the crossing's FCLK side take the power-on reset only; a window starts on a tag
  change only while the search runs (band_search's busy level, synchronised to REF), and a window
  in flight is dropped when the search stops (its end boundary sent at once, its count discarded).
  Tried and reverted: starting windows only 4 REF cycles after the search starts (at ff a search
  code's tag came sooner, and lock was lost).

## Benches: the noise bench filed densities under the wrong bias point
- Cause: the bias points were split over two decks as c, c+2, … and kept their local numbers.
- Fix: mapped back to c + 2k.

## Benches: 1 fC kicks on the detector chain's nodes left the linear range
- Cause: the chain's nodes hold 2 to 10 fF; 1 fC moved them 0.1 to 0.5 V.
- Fix: 0.05 fC kicks; the figures moved by under 5 %. Kick windows start 0.25 ns before a node
  moves (30 ps missed sensitive time); the PFD's floating node is still sensitive at that start
  (stated in the noise notes). The run kicking node `ref` shared its name with the no-kick run
  and overwrote it: the no-kick run is `chain_nokick`.

## Detector bench: a detector with a ±84 ps dead zone read 76 ps and passed (F6)
- Cause: one search from zero with shrinking steps keeps moving while a held decision never
  changes, and can end anywhere inside the zone.
- Fix: two searches from ±50 ps, each test after a preset cycle on its own side, the larger end
  reported; the same copy now reads 83.6 ps.

## Arbiter: BBUP's single output inverter gave 395 / 342 ps edges at ss
- Cause: with each PROP leg on its own NAND (F1) BBUP drives ten gates whose load follows the PROP
  word; the inverter was sized for 15 fF.
- Fix: two-stage buffers on both latch nodes alike: 112 / 97 ps at ss on the largest load.

## DCR: long switched PROP legs pushed the wrong way even when gated at their own gates
- Cause: the legs of 1/16 to 1/2 unit were long PMOS (L up to 11.5 µm) switched at their gate: the
  gate's own charge, moved each BBUP edge, outweighed the leg's current over a REF half period
  (−8.5, −1.38, 0.38 and 0.83 of the step at k = 0..3, tt).
- Fix: for k < 4 a minimum switch at VR in series with an always-on long PMOS (k = 0: 1.35 of the
  step, the right sign).

## DCR: the largest PROP legs gave 0.84 of their step
- Cause: minimum NANDs drove ~80 fF of leg gate with ~1 ns edges, unequal up and down.
- Fix: the NANDs of k = 7, 8, 9 are ×2, ×4, ×8 (0.939).

## DCR: the NAND nodes of off legs pumped to 1.2 V while floating
- Cause: BBUP's NMOS sat at the NAND's output in the stack.
- Fix: BBUP's NMOS at VSS.

## DCR bench: "timestep too small" at the fourth BBUP fall with VR held
- Cause: not found; it went away with a resistor in series with DCR_EN or DCR_EN tied to VDD.
- Fix: DCR_EN tied to VDD in the held-VR decks (the DCR_EN path is run in the start test).

## DCR bench: 50 fC read at PROP word 0, and 264 s a corner
- Cause: the last window ran past the stop time; one deck holding every word stepped for the
  worst of them.
- Fix: 0.5 ns more and the pre-edge current subtracted; one small deck a word with a 50 ps largest
  step (ratios within 0.001): 80 s a corner.

## Loop deck: the 40 ps largest step ran the ring 0.55 % slow at 800 MHz
- Cause: the trapezoidal rule at 31 steps a cycle.
- Fix: 25 ps (0.13 to 0.16 % against a 2.5 ps reference at every corner), for 4 % more Newton
  iterations (fewer rejected points).

## Loop bench: the whole transistor loop cannot run within its 30 minutes
- Cause: about 45 000 accepted points and 175 000 Newton iterations a simulated microsecond, at
  1.6 ms an iteration on an idle core (2.5 to 5 ms under load): ~480 kit MOSFETs with five internal
  nodes each, and the ring's 30 plate resistors (behavioural, 29 % of each iteration; ideal
  resistors in their place run the ring 1.8 % fast). Bridge delays, bypass and the DCR's header were
  measured and are not the cause. A cold start and 5.2 µs locked is about 14 µs at tt: over an hour
  idle, 3 hours under load.
- Fix: none. A third round of probes (docs/design.md, the loop deck) found the Newton iterations
  fixed by the circuit (~180 000 a µs under any step control) and the load spread over every block;
  all the removals it found together take 27 % off, which leaves at least 49 minutes on an idle core
  for a cold start and 5 µs locked. The budget is out of reach for this deck on this machine with
  one thread a ngspice run (`loop_bench_time` in signoff/pending, with the request for a change).

## Detector: the reference buffer added 0.62 ps on a 2 ns input edge
- Cause: on a slow edge the refbuf's inner node xs (the input inverter's output, held by the weak
  latch) crosses slowly and is the chain's most sensitive node (11.6 ps/fC at ss); its devices'
  white noise over that crossing gave 0.60 of the 0.62 ps at ss (0.57 at tt; budget 0.3). Its wire
  loads were also under the convention: 1.5 fF against 0.55 x 5.0 and 4.7 fF of measured device
  capacitance; at 2.8 and 2.6 fF the same cell took 0.313 ns at ss (budget 0.3).
- Fix: every device six copies in parallel (m = 6) with wire loads of 0.55 x the measured device
  capacitance (16.8 and 16.5 fF): g_m and C x 6 keep the crossing time, and σ² falls by 6. The
  feedback devices at w 0.45 (from 0.42) bring the hysteresis back to 70 to 78 mV. 0.255 / 0.215 /
  0.215 ps added, 0.272 / 0.249 / 0.236 ns at ss / tt / ff (`benches/measure/noise.py`,
  `benches/measure/det.py`); output inverter at m = 3 only: 0.292 ns at ss, not kept.

## Transistor loop: the phase left ±100 ps 0.8 µs after lock while the gain descended
- Seen: the first whole transistor loop to lock (by hand at tt, a warm start on the code preset
  band 12, fine 75, the 800 MHz point of the ring and DCR alone; `python3 benches/secal.py loop
  --corner tt --preset 12,75 --span-us 1.2 --t-stop-us 8 --no-model`, 50 minutes at load 6 to 9):
  pull-in, the transfer schedule and the lock pin at 2.64 µs, 800.1 MHz, 2.91 mW over the 1.2 µs
  after it. The phase held within ±45 ps to 3.4 µs while the ALGC's gain word fell from 1024 to
  147 (~2.3 g_min), then drifted to −144 ps at 3.74 µs (FB early: the ring fast); the ALGC raised
  the gain again (1159 at 3.84 µs, the phase back to −111 ps) and the lock pin stayed up. By the
  specification's definition the run is locked only from 3.82 µs.
- Cause (read from the logic's record, not yet shown by a run): at the descending gain the
  proportional step (PROP 4 to 6, about 0.15 LSB) no longer covers the integral path's residual
  error (about 0.5 LSB, 0.04 % of f, 8 ps of phase a reference cycle), which β = 2^-14 takes ~16
  cycles to remove: the descent runs ahead of the integrator. The model on the same corner's
  tables (the loop bench's own table and DCR record, noise-free, N = 16, cold start) locks at
  9.26 µs and holds within 26 ps at g_min over 5 µs recorded after 5 µs held; its trace over the
  descent (`python3 model/plot_lock.py --osc <that table> --n 16 --drift 0`, lock 9.16 µs) stays
  within about ±30 ps from g = 2^-5 to g_min: the transistor loop's excursion is a difference
  between the model and the transistors (design review F13), for the model comparison to find.
- The cold start by hand (`python3 benches/secal.py loop --corner tt --no-model --keep-raw`, the
  same logic; 14.4 µs simulated in 3 h 57 min; plot `docs/img/loop_cold_tt.png`) shows it twice:
  the search chose band 12 in four windows, the lock pin rose at 9.20 µs (the model: 9.26 µs on
  the same tables); the gain word fell from 1024 to 320, rose to 3551 while the integrator moved
  from 73 to 69 and 70 LSB, fell again to g_min, and at 11.8 µs rose to 6276 with I moving from
  73 to 67 and back and the phase at −165 ps; from 12.82 µs to the end (1.58 µs) the phase stayed
  within 82 ps (25 ps rms), at 800.07 MHz and 2.91 mW. By the specification's definition the run
  locks at 12.80 µs (limit 12) and holds 1.58 µs of the bench's 5. At lock, I sat 3 to 6 LSB from
  where the transistor loop settles, and the transfer schedule, which moves the mean proportional
  correction into I as the model's DCR gives it, had not moved the transistors' share.
- Fix: none yet. Next: the model's DCR step per PROP unit against the fine LSB at the lock code,
  measured as the loop uses them (F13), and a descent held until the integral window has settled,
  checked in the model and then in the transistor loop.

## Flow: the routed netlist's flip-flops passed a synchroniser in one cycle in Verilator
- Cause: the kit's Verilog models (`sky130_fd_sc_hd.v`, `FUNCTIONAL`) build each flip-flop from a
  sequential UDP; Verilator 5.046 evaluates it without an edge's isolation, so in a chain of two
  flops on one clock the second took the first's new value (each `rst_sync` and `sync2` released in
  one cycle). The power bench's netlist, run beside the RTL in the model, differed from it from
  the first REF cycles after reset (`gl_mismatches` 542 of 542); a delay on the UDPs
  (`UNIT_DELAY=#0.05`) changed nothing. The netlist itself was right.
- Fix: `flow/run.py` models the cells from the kit's typical Liberty at run time (Yosys
  `read_liberty`, `write_verilog`: `always @(posedge CLK ...)` with non-blocking assignments);
  the netlist then equals the RTL at every sample from reset on (`gl_mismatches = 0`).

## Flow: OpenSTA 3 takes no `-corner` in its reports
- Cause: `report_worst_slack -corner` and `report_checks -corner` stop with STA-0562 in the
  machine's OpenROAD (26Q2): its OpenSTA names corners scenes.
- Fix: `flow/sta.tcl` reports with `-scenes` and takes each corner's worst slack from
  `find_timing_paths -scenes`.

## Flow: OpenSTA rejected the model's VCD
- Cause: the VCD that Verilator writes for the power run holds the whole model, with real-valued
  variables; `read_vcd` stopped with "stoll".
- Fix: `flow/run.py` keeps only the routed netlist's scope (`flow_power_top.gl`) before OpenROAD
  reads it; every pin is then annotated.

## Flow: the FCLK domain misses its 160 MHz by a factor of five
- Cause: the loop filter's integrator update (`pi_filter`: configuration shifts, the transfer
  sum, the clamp) and the ALGC's second stage are single-cycle datapaths: 35.0 ns at the slow
  library and 13.6 ns at the fast one against FCLK's 6.25 ns (N = 10 at the ff top band's
  1599 MHz); the prescaler word's thermometer decode takes 8.2 ns against PSC's 5.0 ns at slow.
  Timing repair cannot close it (setup slack -27.4 ns at slow, -6.9 at fast).
- Fix: none yet; the datapaths in `rtl/` need pipelining or a multi-cycle update
  (`secal:spec:logic_setup_slack` in signoff/pending).

## Flow: Magic's DRC flags licon.8a in the kit cell a2111oi_0
- Cause: the first run's final GDS gave 199 Magic markers, all licon.8a (poly overlap of a poly
  contact under 0.08 um in one direction); the three looked up lie in instances of
  `sky130_fd_sc_hd__a2111oi_0` (19 in the design).
- Fix: `flow/config.mk` keeps the cell out (`DONT_USE_CELLS`); not yet run.

## Loop bench: under a run folder with capitals the logic never loaded
- Cause: the run's `.model secal_rtl d_cosim ... sim_args=["<full path>"]` is lowercased by
  ngspice, so in a folder such as `/tmp/ci.El8S/...` (a clean clone for CI) `vvp` could not open the
  compiled logic; ngspice went on with a co-simulator of 0 inputs and 0 outputs (a warning only),
  the loop ran open and the bench simply timed out, as it does anyway, so the sign-off runs did not
  show it (seen in a CI run: "Unable to open input file", no loop_logic.txt).
- Fix: the logic is named relative to the run folder, which is ngspice's working folder
  (`sim_args=["secal_rtl"]`); the bench fails as soon as ngspice's log says the co-simulation did
  not load, and counts those lines among its errors at the end.

## The vernier's sub-units with bleeders scaled from the band unit's (first try)
- **What failed:** each vernier sub-unit (an eighth of a node's band unit) first had a bleeder of
  8 x the unit's 200 kohm (xhigh-poly 0.35 x 280 um), and then, to make every band unit eight exact
  copies, units and sub-units had 400 kohm bleeders (the unit's as `m=8`) and 0.5 um switches. The
  top band fell from 1220 to 1144 MHz at tt with the first, and to 724 MHz with the second.
- **Cause:** a poly resistor's capacitance to the substrate grows with its length while its
  conductance falls, so C.G is fixed by the sheet: a bleeder scaled up by 8 carries 8 x the plate
  capacitance, and eight in parallel carry 64 x the C.G of one. Behind an off switch that load stays
  on the stage node.
- **Fix:** the sub-units have no bleeder (an off plate rests on its switch's drain junction and
  settles within 30 ns of a switch); band units keep one 200 kohm bleeder and a 4 um switch, and
  only their MIM is made of the sub-unit. The swap then leaves 2 to 5 % of a band step (measured,
  `vernier_ratio`), which the logic learns like each sub-step.

## Layout: the bleeders extracted 1.75 um short
- Cause: `layout/ring.py` sized the snaked 200 kohm bleeder (six legs under its plate) on its
  centreline, 35 um; Magic takes one width (0.35 um) off for each of the five bends and extracted
  l = 33.25, which LVS refused against the schematic's 35.
- Fix: the centreline is 36.75 um, so that Magic extracts l = 35 (34.99).

## Layout: first drawing at 0.57 of the bare ring's speed at the ss top (F5 wants 0.62)
- Cause: the eight node tracks lay in the order p0 n0 p1 n1 ... 0.22 um apart, so each node ran
  beside its own complement (anti-phase, Miller-doubled: p3-n3 6.8 fF over 75 um); and each band
  unit's bottom plate adds ~3.6 fF to ground (plate fringe, switch-drain metal) in series with the
  MIM when the unit is off.
- Fix (part): tracks in the order of the nodes' phases (p0 n1 p2 n3 n0 p1 n2 p3: neighbours 45
  degrees apart) and 0.36 um apart: 0.598 at the ss top (838 MHz extracted). Still short of 0.62 and
  of R6's 880 MHz: see docs/layout.md (what was not tried).

## Layout: a second via over a source strap's via
- Cause: the VR n-tap of the RUN clamp's well was tied to the VR rail by a via 0.1 um beside the
  source strap's own via; KLayout read the two as one via longer than 0.15 um (via.1a_b) and Magic
  found met1 0.07 um apart (met1.2).
- Fix: the n-tap's met1 runs into the source strap, which already has its via to the VR rail.

## Layout: the drawing's top measured with the vernier on, after the ring lost unit 14
- Cause: with 14 band units (bf90521) band 16 of `drawn_factor()` in `benches/measure/osc.py`
  became the 14 units off with the vernier's 16 sub-units still on (`band_v` maps only band 15 to
  the top): it gave 0.632 at ss against a bare "top" of 1200.8 MHz, not the ring's top.
- Fix: `drawn_factor()` measures band 15 (every unit and sub-unit off): 1417.98 MHz bare, 852.04
  extracted, 0.601, before this round's changes.

## Layout: ring_ceiling's deck had one pin too many for the 14-unit ring
- Cause: `benches/ring_ceiling.sp` still tied 15 BAND_T pins (36 nodes for the ring's 35 ports)
  after bf90521 removed BAND_T14.
- Fix: 14 BAND_T pins; the deck's comment names BAND_T13..0.

## Layout: an off band unit left 3.3 fF of its plate's metal on the stage node
- Cause: an off unit puts its bottom plate's capacitance to VSS and VDD in series with its 49 fF
  MIM, so nearly all of it loads the node; of its 3.3 fF the met3 plate itself was 1.1 fF, and the
  switch's drain met1 running its full 4 um beside the source's VDD met1 (0.85 fF to VDD) and the
  bleeder contact's 2.2 um met1 column most of the rest (Magic on single pieces left out).
- Fix: the switch drains and the bleeder contacts carry met1 only where the strap lands, the li
  carrying the rest: 2.6 fF a plate, ss top 862 to 883 MHz extracted; then each switch beside its
  plate (no strap across the strip): 2.3 fF, 910 MHz.

## Layout: folding the stage order does not shorten the tracks
- Cause: in one row, any order of the four stages has the same total track length (about twice
  the row's span: order 0 1 2 3 has steps 1, 1, 1 and 3 pitches, order 0 3 1 2 has 2, 1, 2, 1),
  so folding only moves the long track from n3/p3 to others; the ring's period follows the sum.
- Fix: not folded; the pitch, the channel and the plates' metal were cut instead (docs/layout.md).
  Two rows would shorten the sum (not tried).

## Layout: the switches beside their plates first failed DRC
- Cause: the first drawing put each band switch's diffusion 0.48 um from its plate: its p+ implant
  came 0.29 um from the bleeder's (psdm.1, 0.38); the source's via stack put met3 0.95 um from the
  plate's capm (capm.11, 1.34; capm.2b_a, 1.2 from the bottom plate); the BAND lines, moved to the
  strip's middle, landed their vias on the vernier switches' drains (met1.2).
- Fix: diffusion 0.6 um from the plate; the source goes up by via1, a met2 jog and via2 1.34 um
  from the capm; the BAND lines at a 0.42 um pitch with the BAND_V lines outside, clear of the
  vernier switches. DRC 0 in both decks, LVS match.

## Layout: VR into the strips added 0.16 to 0.27 fF to every stage node
- Cause: the gates' inverters on VR need a third supply in every strip. The first drawing took VR
  across the core on met3 and up the strip on met2, and put the band bit's inverter pair 0.9 um
  from the p node line, which added 0.3 fF to each p_k. With the crossing on
  met4 right over the VDD line, Magic on the pieces alone still gave 0.04 to 0.11 fF a node for
  the crossings and 0.04 to 0.05 fF for the strip's line; a met4 run along the top of the NMOS
  row instead of the crossings cost 0.05 to 0.12 fF.
- Fix: the band pair centred in the strip; VR takes the met3 line that crosses the core at each
  stage, and VDD, which only the n-taps need, comes down each strip on a met2 line from a met4 run
  along the left and top edges, clear of every node. The vernier rows 3.2 um apart and the first
  band plate 1.32 um above them take 0.6 um off every node line. Every node is back within
  0.02 fF of the drawing before the change, ss top 967.4 MHz extracted.

## Layout: a strip's n-wells tied by an n-well spine failed Magic's latch-up rule
- Cause: an n-well spine from the core's n-well up each strip tied the rows' wells without a VDD
  line, but left every strip PMOS more than 15 um from an n-tap (LU.3, 178 errors), and a well
  tied through 50 um of n-well does not hold its PMOS's body.
- Fix: an n-tap in every row on the strip's VDD line.


## The vernier walk (band moves while locked, F9, F18, F19)

## Logic: a long transfer window held back a drift (lock lost at 0.058 % of f a µs)
- Cause: in tracking the 128-cycle window ran on while a ramp began; the gain rose ×1.19 a
  cycle on the sign's run, passed 2^-2 and lock fell (tb_loop, N = 16, −7 % over 120 µs).
- Fix: a 128-cycle (or background) window is dropped when the gain rises above 8 g_min and
  16-cycle windows take over (`seq`, `g_rise`).

## Logic: the walk never settled under a drift, and I ran into its clamp
- Cause: a move counted as settled once the gain was back within 2 g_min and the 128-cycle window
  after it had ended; a drift keeps the gain above 2 g_min, so after one sub-step I ran on to 256.
- Fix: settled after two transfer windows in a row with a sign mean ≤ 1/4 (`xfer_small`).

## Logic: a learnt compensation of the wrong sign
- Cause: the learnt value, the integrator's change from the move to its settling, carried the
  drift over a 20 µs settling: −8 codes for a sub-step of +8 (tb_loop, 0.02 %/µs); the next move
  stepped the frequency by 0.5 % and lock fell.
- Fix: the drift's share d·T2/T1 is taken out (the drift over the T1 cycles before the move,
  scaled to the T2 cycles of settling), with the shorter settling above.

## Logic: the drift's baseline counter saturated (first learnt sub-step 2 codes large)
- Cause: the 12-bit cycle count from TRACK's entry to the first move saturated at 82 µs while the
  drift went on for 640 µs (model, tt, N = 16): the drift's share came out 30 times too large,
  and three sub-steps of 19.3 codes for 17.2 lost lock.
- Fix: 16 bits, and a fresh baseline when it saturates.

## Logic: the first walk move used the reset band step (tb_loop preset)
- Cause: the test locked on a host preset with no search, so B was the reset value 64 and the
  first sub-step's compensation 10.5 codes for 7.4.
- Fix: the test locks cold first (the search measures B), then presets; a walk after a preset
  without a search is a known limit (docs/logic.md).

## Logic: the first swap's estimate with ρ = 0.966 was 1.7 codes off (0.06 % of f)
- Cause: the proportional step at the move's gain 2^-4 covered 0.068 % of f at the top rail;
  the ALGC rose past 2^-2 and lock fell (tb_loop, whose ring has ρ = 0.98).
- Fix: the first move of each kind loads 2^-3, learnt ones 2^-4 (octaves lower where the fine
  gain is large).

## Logic: learnt moves at 2^-7 at the bottom rail let the phase reach 120 ps
- Cause: with the learnt boost at 2^-5 (2^-7 where cpl ≤ 1), a sub-step learnt 0.44 codes short
  (0.07 % of f) was more than the proportional step held.
- Fix: learnt moves load 2^-4 (2^-6 at the bottom rail).

## Logic: background windows of 32 cycles raised the jitter transfer's peaking to 1.5 dB
- Cause: a transfer every 32 cycles is an integral path of 1/32 of the proportional one; the
  model's peaking went from ≤ 0.35 dB to 1.25 to 1.47 dB at every N (tt).
- Fix: 128-cycle background windows (peaking ≤ 0.22 dB); the drift is taken by the 16-cycle
  windows once the gain rises (same fastest drift, 0.02 %/µs).

## Model: the fastest-drift ladder's lost runs counted as false losses
- Cause: the ramps above the drift the loop follows lose lock by design; `lock_false_losses`
  went from 0 to 31.
- Fix: those ramps start as a fault (`+ramp_fault`); the band-edge ramps do not, so their losses
  and flags still count as a locked run's.

## Logic: the first sub-step at ss's top rail dropped lock (gain rule, then run rule)
- Cause: at ss N = 13 to 16 the top band step is ~15 % of f, so a sub-step is 0.9 % of f and the
  first estimate's 23 % error 0.2 % of f. At 2^-3 the ALGC rose past 2^-2 for 8 cycles with the
  phase within 80 ps (the gain rule); with the ALGC held, the 16-cycle window's I came 24 cycles
  after the move and 22 equal signs from 32 g_min dropped lock (the run rule).
- Fix: the ALGC held at the move's gain until its first window ends, 8-cycle windows until the
  move is learnt, 2^-2 for a first sub-step near the top rail.

## Logic: the search left the band step at its reset value when not bracketed
- Cause: at ss N = 16 the target lies at the top of band 15's fine range; the search parks
  there without measuring B, and the walk's first estimates came out 2.5 times short.
- Fix: B measured from the first two windows in that case too.

## Logic: a jump of v to 16 at band 15 in acquisition ping-ponged (ss, N = 16)
- Cause: the re-centre of a whole band through L overshot by ~100 codes at ss's ~15 % top band
  step; the fine code fell to the bottom rail and the acquisition moved back to (14, 16).
- Fix: acquisition moves whole bands only; v moves by the walk alone.

## Model: band-edge ramps that could not cross an edge
- Cause: walking up from a lock in band 15 (ss N = 16) there is no edge (v = 16 is the top),
  and a ramp sized for one ran the ring out of range; a preset near a rail (ss N = 14, code 230)
  moved the band in the pull-in.
- Fix: the runner takes the nearest N whose preset code lies inside 40..216 with an edge to
  cross, and caps the ramp at the walk's top and bottom with 3 % to spare.

## Model: with the swap's residual growing by band, the walk lost lock (not fixed)
- Cause: the ring's residual is 1.8 % of a band step at band 8 and 5.1 % at band 14; with ρ
  linear in the band (`model/run.py --vernier-per-band`) the first swap (one MON[7:4] for every
  band) and a swap learnt one band below are up to 0.2 % of f off at the top bands: 3 of 4
  band-edge runs lost lock at tt and at ss.
- Tried: every swap at 2^-2 (held tt, lost one at ss, and one at ff with the mean ρ, where
  2^-3 holds all): reverted. Open: a swap residual the same at every band (the ring), or
  measured at more bands.

## The walk's first swap on the drawn ring
- **What failed:** with the register field MON[7:4] at 9/256 (the swap's residual set for the
  schematic ring's ρ = 0.966), all four of the model's band-edge ramps lost lock at the first swap on
  the drawn ring's tt table (`python3 model/run.py ... --scenarios ramp`, by hand).
- **Cause:** the drawn ring's swap leaves 9 to 11 % of a band step (ρ 0.89 to 0.91), which the field,
  in 1/256 of a band, could not hold (at most 5.9 %); the first swap's compensation was off by about
  6 % of a band step, 0.5 % of f.
- **Fix:** the field counts in 1/128 of a band, default 12 (ρ 0.906, the drawn tt ring's 0.904): 0 of
  4 tt ramps lost lock. ss and ff still lose 3 and 1 of 4 (`band_substeps` in signoff/pending).

## The R2 fault patch no longer applied
- **What failed:** a CI run (commit aed7ba6) ended SIGNOFF FAIL: the patch of
  fault r2_clocked_prop did not apply to `rtl/secal_logic.sv`.
- **Cause:** the DCO word to PSC now carries the vernier code, so the patched line had changed.
- **Fix:** the patch regenerated against the new word (commit 0ebf98d); both faults caught in the
  second CI run.

## Detector: junctions and wire loads slowed the arbiter past R3
- Cause: with ad, as, pd, ps on every device and wire loads of 0.55 x the device capacitance
  measured with them, the mutex nodes carried 6.6 fF of devices and 3.6 fF of wire (0.5 fF
  before); the mutex left its metastable point with tau = 37 ps at tt against 22, and 150 ps
  pulses 1 ps apart failed R3 at tt (r3_fail 8), also with an ideal source.
- Fix: the mutex in LVT at 2.52 with a minimum input PMOS and an LVT cross-coupled PMOS at
  1.26/0.35, wider buffers, and a latch of cross-coupled inverters set by NMOS (tau 15 ps at tt
  and ss). At ss and -40 C the regular mutex had tau = 131 ps, the LVT one 50 ps.

## Detector: the PFD's reset took 0.67 ns at ss with junctions and the arbiter's load
- Cause: the L = 0.3 delay inverter, the minimum NOR, NAND and a-node pull-downs, and a larger
  UP and DN load (the arbiter's LVT input).
- Fix: the delay stage at minimum length, the NOR's series PMOS and the b precharge at 1.68, the
  NAND's PMOS at 1.26, the a pull-downs at 0.84, the output inverters at 2.52 / 1.26: reset
  0.53 ns at ss, least width 220 ps at ff.

## Detector: the reference buffer missed 0.3 ns on its real load, and at ss and -40 C
- Cause: on the PFD and the logic's clock pin with its route (34 fF) the cell took 0.30 ns at tt
  and 0.34 at ss; the feedback inverter's long gates (six copies at L = 1.3) put 28 fF on OUT. At
  ss and -40 C the regular input pair had Vtn + |Vtp| close to VDD: 0.53 ns and 250 mV of
  hysteresis (the earlier cell too).
- Fix: the feedback as three short copies of the same strength (5 fF on OUT), and an LVT input
  pair: 0.22 ns at tt, ss and ff, 0.28 ns at ss and -40 C.

## Detector bench: 40 s a sample
- Cause: two searches in one transient of 41 cycles, with tanh-of-sine edges that give ngspice no
  breakpoints, needed reltol 1e-4 and 100 ps steps: 46,000 Newton iterations a sample. A control
  loop of one comparison a transient with `alterparam` and `reset` a test spent 0.4 s a reset.
- Fix: each test is one comparison from an operating point whose latch holds the search's side
  (`.ic`), with pulse edges and the FB pulse moved by `alter`, one reset between the searches:
  about 10 s a sample, the ends within 0.94 ps of those at reltol 1e-5.

## Detector benches: numerical failures of the new decks
- The refbuf deck stopped with "timestep too small" at its last time point while the PFD on OUT
  took RSTB from a source of its own: RSTB is tied to VDD there.
- The R3 deck with 100 ps steps and the default reltol missed the edge detectors' set at ff, which
  passes with 20 ps steps and with pulses of 100 ps: 50 ps steps and reltol 1e-4.

## Detector fault: a PFD held in reset read the same at every sample
- Cause: a fault that stops the PFD (its reset NAND on x0, before the delay stage) sent both
  searches to the end of their reach on every sample, so signoff found no mismatch acting and
  judged the row not measured.
- Fix: the fault is an offset that mismatch moves (the FB evaluation NMOS at L = 1 um), and the
  search's first step is 160 ps, so that it reaches 320 ps either side of its start and measures
  the fault's 220 ps at ss.

## DCR: the sub-unit PROP legs outweighed a unit leg as the loop drives them (design review F25)
- **What failed:** with BBUP from the arbiter, the series sub-unit legs (a minimum switch at VR in
  series with a long always-on PMOS) gave 1.36, 1.05, 0.94 and 0.93 of their static step against
  the unit legs' 0.91 (10 ns halves, the review's figures), so the four together outweighed one
  unit leg, and in the first twelve-leg draft every carry from word 2^k - 1 to 2^k with k >= 4 lost
  charge (-0.09 to -0.19 fC at tt).
- **Cause:** the long PMOS's channel, charged to `vh` while the leg is off, emptied into VR on
  every rise. That charge is the same each period, so the leg's share moved with the toggle rate,
  and at k = 0 the node recharged with ~10 ns through the long channel, so a period kept 7 % of
  the leg's charge from the one before (17 % once lengthened to 20 um for a smaller static step).
- **Fix:** the sub-unit legs are dividers of unit devices with a minimum switch from `vh` to a mid
  node, whose charge goes mostly to `vh`; their widths are set on the charge at both toggle rates
  (0.92 of the unit leg's share at tt). Every carry adds charge at tt, ss, ff and the four
  crossings; the least is 1.7 fC (ss_cold, k = 2).

## DCR: a sub-unit leg 20.6 um long stopped ngspice
- **Cause:** the kit's `pfet_01v8` bins end at L = 20 um; ngspice reported an incomplete netlist.
- **Fix:** none needed once the sub-unit legs became dividers of unit devices.

## DCR bench: the large legs' free-VR weights fell to 0.54 of nominal
- **What failed:** `prop_free_ratio` read 0.73 at the unit leg and 0.54 at leg 11 (tt).
- **Cause:** the free-VR integral was taken over 2^(k-4) times the unit leg's VR step, so VR's own
  compression of a 45 mV step (0.72 of 128 units' worth) entered the weight, which the oscillator
  table already holds.
- **Fix:** each leg's free-VR integral over its own VR plateau, times its static step over its
  nominal units with VR held: 0.729 to 0.732 for every unit leg at tt.

## DCR: VR's tau for a code step reached 2.00 ns at ss once the wire loads were in
- **Cause:** each thermometer leg's gate carries 37 fF of gates when on and a 14 fF wire load, and
  its minimum input inverter added its edge to VR's response (`osc.py`'s tau, band 15, F 128 to
  144: 1.73 ns before the wire loads, 2.00 ns with them, against the budget of 2 ns).
- **Fix:** the fifteen thermometer inverters at twice the minimum (N 0.84, P 1.68 um): 1.66 ns at
  ss, 1.32 ns at tt and 1.03 ns at ff (`tau_job` of `benches/measure/osc.py` at each corner).

## Loop logic and model with the twelve-leg proportional bank (F25, F29, F32)

## Logic: the pull-in ramp ran a right preset into the rail
- What failed: with U normalised (a step of about 5 % of f at g = 1, ±104 LSB at code 174) the
  logic test `loop_walk_up_n16` made no walk: from its preset (band 12, code 174) the pull-in's
  ramp moved I to 256 and the acquisition moved a whole band.
- Cause: the ramp followed the proportional correction at 1/8 of the step a cycle, 3/4 of the
  step a batch, and on the concave fine curve the step's halves differ (+4 and −7 % of f), so
  the loop's mean correction was mostly the curve's bias, not a drift.
- Fix: the pull-in became one transfer window at g = 1 with the bias taken out (below); the
  ramp is gone.

## Logic: the g = 1 window's dead zone lost drifts the next window could not hold
- What failed: relock with a ±2 % drift took 3.2 µs on the synthetic tables (N = 10, 13), the
  windows at 2^-2 ringing (I 40.6 → 28.2 → 20.6 → 27.9 → 27.1 for a truth of 26.9).
- Cause: a window at g = 1 whose mean was under a quarter of the step did not move I (the old
  guard against the curve's bias); with the normalised step a quarter is 1.2 % of f, so a
  13 LSB drift read as 5 LSB (bias 8 LSB) was dropped and the window at 2^-2 slipped.
- Fix: the bias of a window at g = 1 (ub/4 at 2^-1) is taken out by a table on I's segment,
  and the schedule after the pull-in runs 2^-1, 2^-3: relock 1.6 to 1.7 µs on those tables.

## Logic: the resync came before the code it locks on
- What failed: after a host preset the first comparisons were 4 to 8 ns off and the pull-in's
  window moved I by 82 LSB.
- Cause: `seq` requested the divider's restart on entering RESYNC, while the DCO word with the
  preset (or the search's last code) was still crossing to PSC; the divider restarted on the
  reset code's frequency.
- Fix: RESYNC requests the restart once a word taken after entry has reached PSC.

## Logic: a first walk move after a relock could not be held at 2^-5
- What failed: synthetic table, N = 15, +2 % drift: the relock landed below the walk's
  threshold, the first swap down was compensated from its estimate and the phase reached
  350 ps under lock.
- Cause: the walk's gains had been moved two octaves down with the normalisation (2^-5 for a
  first move, 0.16 % of f), under the estimate's error of 0.44 % of f.
- Fix: 2^-4 for a first move and every swap, 2^-5 for a learnt sub-step (0.3 and 0.16 % of f
  at every code, the steps the walk had at its rails before).

## Logic: U's table from the tt curve left α_p at 4.16 % at ff
- What failed: with n from the linearised tt curve (the nearest mantissa to 5 % of f), the
  model gave α_p 4.16 % at ff (band 7, code 62).
- Cause: the segment's secant of the tt band-8 curve is steeper than the local gain at the top
  of the segment, and the ff and ss rings' curves are up to 15 % flatter in some bands.
- Fix: n per segment as the least mantissa that gives 4.4 % over the three corners' measured
  curves in every band that reaches 485 to 825 MHz.

## Logic: g_min 2^-10 halved the run rule's octaves
- What failed: with g_min 2^-10 (for the bandwidth) a relock at ss (N = 16, seed 7, +2 %)
  lost lock with the phase at −34 ps, 2 µs after it rose.
- Cause: the loss run rule shortens a run that began at 16 and 32 g_min; with the lower g_min
  the walk's learnt sub-step at 2^-5 counted as 32 g_min and a healthy run of 23 ended lock.
- Fix: the octaves are fixed gains, 2^-5 and 2^-4, and so is the drift window's trigger (2^-6).

## Logic: the jitter transfer at 5.0 MHz with g_min 2^-9 and the normalised step
- What failed: the model at ss, N = 16, with the ring's measured noise gave `bandwidth` 5.04
  MHz (limit 5) once U was normalised; the 16-cycle transfer windows in place of the
  background windows (the gain settles at 2 to 4 g_min in the noise) changed it by 1 %.
- Cause: the settled proportional step g_min·α_p·T_ref, about 2.1 ps at 5 % of f, against a
  detector phase error of 5.8 ps rms: a loop gain G near 0.55.
- Fix: g_min 2^-10 (register ALGC[11:8]): 3.0 MHz on the same run; the PROP word at g_min
  stays at least 1 (n ≥ 1 at every code).

## Divider: junction areas and wire loads cut f_max from 1.84 to about 1.3 GHz at tt
- **What failed:** with ad, as, pd, ps on every device and wire loads sized from the device
  capacitance measured with them, the divider missed 1.49 GHz at tt for N = 11 and 15 (and 1.86 GHz
  for every N). The old bench and cell had reached 1.84 GHz.
- **Cause:** the counter (j1, j2, G) was clocked on P's rise, so P → y1 → j1 and G → mcb → fb had
  to fit in the same CK as CK → q1 → pb → p: eight gates a CK. The junctions slowed each gate by
  about a third.
- **Fix:** the counter and the half flag h are clocked on P's fall. The counter then names the
  next cycle, so MC has two CK to settle. The retimer loads NOT h while q1 is high in a half's
  first cycle and holds otherwise, so its path is q1 and two gates. tt and ff then work to
  2.14 GHz and beyond, ss to 1.49 GHz.

## Divider: j2 as a TSPC flop from j1 came out inverted
- **What failed:** with the counter on P's fall, N = 12 to 16 gave no FCLK at all and N = 11
  lost its low-half ÷3.
- **Cause:** a TSPC flop whose first stage is an inverter gives q+ = NOT D (three inverting
  stages), so j2 took NOT j1 and the counter stuck at j1 j2 = 01.
- **Fix:** j2 takes j1b, the static inverse of j1.

## Divider: FCLK stayed high at 1.86 GHz, tt (three PMOS in series)
- **What failed:** FCLK rose once after SYNC and never fell at 1.86 GHz.
- **Cause:** dn = NOT(q1·j1·hb + (pb + j1b)·fq) pulled up through three PMOS in series and did
  not rise within the CK that q1 is high.
- **Fix:** dn = NOT(q1·a + fq·NAND(q1, b)) with a = j1·NOT h and b = j1·h settled a CK ahead: two
  devices in series on every path.

## Divider: N = 15 and 16 failed at 1.49 GHz at ss_cold
- **What failed:** at ss_cold (ss, -40 °C, 1.71 V) FCLK rose once after SYNC and never fell for
  N = 15 and 16 at 1.49 GHz.
- **Cause:** for N ≥ 12 the cycle before a half's first is a ÷2, so the decodes a and b have one
  CK and two gates from P's fall to settle (pb, y1, j1 and h, j1b and hb, the NOR). q1 drove seven
  gates from a 1.26/0.84 µm stage, pb nine from a 1/0.5 µm inverter (two of them an unused P
  inverter), and the NORs pulled up through 0.84 µm PMOS.
- **Fix:** the unused inverter removed, fa's third stage 1.68/1.1 µm, pb's inverter 1.68/0.84 µm,
  the NORs' PMOS 1.26 µm. ss_cold then works at 1.49 GHz for every N tested.

## Divider: 1.86 GHz at ss and ss_cold was missed
- **What failed:** at 1.86 GHz (1.2 times the ff top band, the architecture's row at every
  corner) N = 12 to 16 never fell at ss and ss_cold, and N = 10 and 11 rose 0.77 CK after edge N
  at ss (the check allows 0.75).
- **Cause:** the same one-CK path from P's fall to a and b after a ÷2 cycle (pb, y1, j1 and h,
  j1b and hb, a NOR), and a glitch on b when j1 rose a gate before h fell.
- **Fix:** a and b as TSPC flops on P's fall beside j1, from a+ = jn·h and b+ = jn·NOT h (jn is
  j1's next value), so they change with j1. The four notes below are the steps on the way; ss then
  works at 1.86 GHz for every N, and ss_cold counts correctly there (its first rise is listed).

## Divider: the flops a and b on pb lost ÷3 cycles at ss, 1.86 GHz
- **What failed:** with the flops clocked from pb, N = 13 and 15 came out a CK short and N = 10,
  14 rose a CK early (`python3 benches/measure/div.py --corner ss`, and its 1.86 GHz deck run
  again with the divider's nodes saved, for every note below).
- **Cause:** the flops' clocked devices raised pb's wire load from 5 to 9 fF, and pb is on the
  ÷2/3 core's one-CK path (CK → q1 → pb → fb's first stage).
- **Fix:** the flops take pc, their own inverter of q1 (0.55/0.42 µm, so q1 carries one small gate).

## Divider: the low half's ÷3 waited for h and a three-high stack
- **What failed:** N = 13 still lost the ÷3 of its low half's first cycle at ss, 1.86 GHz
  (`div.py --corner ss`).
- **Cause:** MC's term j1·N0·h pulled mcb down through three 0.65 µm NMOS in series after h, which
  settles two gates after y1: mcb fell 0.42 CK before fb sampled it.
- **Fix:** the term is N0·b: b (= j1·h) comes from its flop two gates after P's fall, through two
  NMOS in series.

## Divider: CK to FCLK took 0.78 CK at ss, 1.86 GHz
- **What failed:** every N counted correctly but the first rise came 0.78 CK after edge N
  (`div.py --corner ss`).
- **Cause:** fqb fell 140 ps after fq through a 0.65 µm NMOS into the 5.1 µm driver, its keeper
  and 6 fF of wire.
- **Fix:** stage 3's PMOS 1.68 µm, the first output inverter 2.1/1.05 µm, the driver 4.2/2.1 µm:
  345 ps (0.65 CK).

## Divider: FCLK's rise and fall missed at ss −40 °C, 1.86 GHz
- **What failed:** at ss_cold FCLK rose once and never fell; with the fall mended, ÷3 cycles were
  lost again (`div.py --corner ss_cold`).
- **Cause:** xr rose after CK's edge through the retimer's 1 µm PMOS stack once dn fell, and dn
  rose after sr fell through two 0.84 µm PMOS; widening dn's and sr's gates on q1 then slowed q1,
  the core's first node.
- **Fix:** the retimer's syncb and dn PMOS 1.68 and 1.26 µm, dn's PMOS of a and sr 1.68 µm, the
  NMOS of a and b 1.1 µm, every gate on q1 at its earlier size. ss_cold then counts correctly at
  1.86 GHz; its first rise after SYNC is a CK late (listed).

## div.py: one deck a divider with the chip's loads took 531 s at tt
- **What failed:** with the CK buffer copy, the prescaler beside every divider and the clock-root
  loads, the 29 decks of one unit each took 531 s at tt (two jobs), against 149 s before.
- **Cause:** about 165 devices a deck, 4 s of model expansion a deck, and each N simulated for 112
  CK cycles.
- **Fix:** one deck a frequency runs N = 10 to 16 in turn, N written while SYNC is low (the
  logic's own order), every start but the first a restart: 227 to 302 s at tt (two jobs, machine
  shared).

## div.py: too many vectors for one save line
- **What failed:** the wire-load probe saved 7 device capacitances of 156 devices on one `save`
  and one `write` line; ngspice wrote none of them (`write: too many args`).
- **Fix:** the probe saves them in chunks of 100 and writes the whole plot.

## Bench blocks: the divider and prescaler cells on CK doubled the oscillator's sweep
- What failed: with the held divider and prescaler cells on CK in every ring deck, `osc.py` took
  1978 s at tt against 980 s with a lumped capacitor, and bench blocks reached 50 minutes a corner
  with three corners at once, close to its 60-minute limit and past CI's schedule.
- Cause: the cells add half again to the device evaluations of each point, and the sweep has about
  200 points.
- Fix: the cells' load on CK is measured on the held cells at the start of each run (`ck_cells`,
  15.5 to 15.8 fF) and carried as one capacitor beside CLK_OUT's; one point is run again with the
  cells themselves and a difference over 0.05 % raises (0.0001 to 0.0016 % at tt, ss, ff). The
  sweep also runs in a process of its own beside the other blocks' measurements: 33 minutes at tt
  beside a second blocks run.

## Bench blocks: the sweep's spawned process gave spawned workers
- What failed: the oscillator's sweep, moved into a process started by spawn, raised at its first
  point: "CK's load of the divider and prescaler is not measured".
- Cause: a spawned process hands its start method on to the pools it creates, so the sweep's
  workers started afresh and missed the load that the process had measured first.
- Fix: the sweep's process sets fork for its own pools (it has one thread there).

## Model at ss: a relock's phase reached 106 ps after the divider's change
- **What failed:** with the divider whose decodes are flops (blocks at ss, d12bbd6), one relock of
  168 (N = 16, seed 6, +2 % drift) locked at 2.438 µs and its phase later reached 106 ps, so
  `relock` prints 400 (no relock by the definition); `bad_relock` went from 0 to 31 at ss.
- **Cause:** not found. The new cell moved CK's held-cell load at ss by 0.06 fF (15.48 to
  15.54 fF), which moved the oscillator table by a few ppm; the ss relocks land on band 14 near
  fine code 29, close to where the walk starts, and their outcome changes with such a shift.
- **Fix:** none; `relock` stays open with the figure (four attempts recorded).

## Model step mode: the preset tripped the harness's own checks
- What failed: the first model runs started from a snapshot fired two assertions at the preset
  (a DCR code changed away from a PSC rise, a search window started with PROP on) and the
  oscillator's wake check (RUN rose with DCR_EN).
- Cause: the preset sets every register at once with `rst_n` already high, so the checks took the
  preset's own changes for the loop's.
- Fix: `model/step.svh` raises `rst_n` (from X, with no falling edge) only after the preset, and
  clears the oscillator's count of the wake check, which cannot apply to a preset start.

## Transistor run: the divider restarted 20 ns after time zero
- Cause: d_cosim gives every output as 0 at the operating point and until its first output
  event, its delay (1 ns) after time zero. SYNC, RUN, DCR_EN and the codes fell to 0 for that
  nanosecond, and the first FB rise came N CK cycles after the pins returned. A 1 ps delay
  instead made the Icarus shim report time reversals whenever ngspice rejected a step.
- Fix: the wrapper inverts each output whose value in lock is 1 (`OUT_MASK`, from the snapshot)
  and the locked run's bridge for that pin inverts it back, so the pins hold the lock codes from
  the operating point on; the wrapper reports an error if the preset outputs differ from the mask.

## Transistor run: the open-loop start ran the ring 0.1 % slower than the locked run
- Cause: the locked run's input bridges force a time point 20 ps after every edge, and at the
  25 ps step ceiling the ring's frequency follows where the time points fall.
- Fix: `benches/lock_start.sp` carries the same input bridges, unloaded.

## Transistor run: the model's lock word ran the transistor ring 0.26 % fast
- Cause: the model's oscillator table is interpolated between codes 32 apart and measured by its
  own deck; at tt its lock word (121.11) gave 802.1 MHz in the loop deck, and the phase ran away
  by 46 ps a cycle, far beyond what the settled gain corrects.
- Fix: two open-loop runs measure the ring's frequency and fine gain at the lock code, and the
  word is moved in every register that holds it to the code for N x 50 MHz (4.3 LSB at tt).

## Transistor run: the first quiet instant at ss came 2.98 ns before the FB rise
- Cause: the start instant needed 3 ns before the next FB rise, and at ss PSC fell 3.2 ns before
  FCLK rose in every low half of FCLK.
- Fix: 2 ns is enough room for the reference's edge and the PFD's reset release.

## Transistor run: the settled loop lost its phase to the deck's numerical wander
- Cause: at reltol 2e-3 the ring at a fixed code wandered by ±0.06 % from one FB period to the
  next (about ±10 ps a REF cycle), eight times the settled proportional step; at tt the phase
  reached 251 ps in the 1 us run before the ALGC's gain caught it.
- Fix: reltol 5e-4 in both decks of the transistor run (±0.014 %, about twice the iterations);
  the 1 us run at tt then held within 74 ps.

## Transistor run: the ring's sign at ss read from one slow period
- Cause: over the ten cycles at the settled gain the proportional code spans 1/16 LSB, and one FB
  period 0.25 % slow just after BBUP's first rise set the fit's sign (-4.7 ± 2.0 MHz a LSB).
- Fix: the ring link is judged only where the code moves the ring by four times the fit's
  residual, and below tt the +60 ps run goes on 0.6 us, so the gain rises while the sign holds.

## Settling run: the ring's phase node started at 10^10 V
- What failed: the behavioural ring's phase (a current of f into 1 nF, with 10 Tohm for a DC path)
  sat at 1.0e10 V from the first point, so the ring never advanced, and `.ic v(ph)=0.75m` was not
  kept.
- Cause: the operating point solved the current source into the resistor (I x 10 Tohm), and the
  transient started from that equilibrium, where the capacitor carries no current.
- Fix: the source is multiplied by a PWL gate that is 0 at the operating point and 1 from 1 ps on;
  the phase in cycles is a node of its own (`cyc`, from 0.75 cycle).

## Settling run: a behavioural deck stopped on "timestep too small" at its stop time
- What failed: the VR step decks of `benches/measure/ringvr.py` (`.tran 20p 24n`) ended with
  "Timestep too small" at exactly 24 ns, and ngspice exited 1 with all the data written.
- Cause: not found. The same deck stopped at 24.0013 ns or at 30 ns runs to the end.
- Fix: every behavioural deck stops 1.3 ps off the step grid.

## Logic: a stopped ring hung the search for good
- **What failed:** the model's stop sweep (0.25 to 3 µs at every N, after lock and after a wake)
  left the logic in its search with no window begun in 6, 12 and 10 runs at tt, ss and ff, and
  raised 4 assertions at ss (a DCR code moved during a search count). A wide sweep by hand
  (4536 runs, seeds 1 to 4) gave 316 runs that never relocked and 147 with assertions.
- **Cause:** the watchdog's heartbeat age grew through the stop, so the first reacquisition at
  once raised a second stale event, and its restart cut off the search that had just begun. The
  search's two codes toggled the search tag twice before any DCO word carried it, so PSC never saw
  a new tag, REF opened no window and `band_search` waited for a count forever. A 3 µs stop that
  went through the acknowledge time-out let the new search's first window open on the old tag.
- **Fix:** a tag toggle waits in `mtag_new` until a word carries it; after a reacquisition the
  watchdog arms again from zero 48 REF cycles later (`T_REARM`); a search cut by a restart holds
  `seq` in RESET for 128 FCLK cycles before the next. The sweep then gave no hang and no assertion
  at any corner (the wide sweep: one run relocked at 30.2 µs and later reached 109 ps).

## Model: the PROP bank 30 % off its assumed weight does not lock
- **What failed:** with the proportional legs' weights 30 % above or below what the logic assumes
  (`ratio` runs, N = 16, eight seeds), 13, 9 and 14 of 16 cold locks miss the definition at tt,
  ss and ff.
- **Cause:** the transfers convert the mean PROP correction at the assumed weights, so each one
  leaves a residual of the ratio's error; with the bank weak, the 16-cycle windows in TRACK and the
  ALGC feed each other (I swinging over 10 codes, the gain up to 2^-1); with it strong, a window
  after the lock rise moves I by 0.75 to 1.5 LSB and the gain rises to about 2^-3.5, where the
  limit cycle reaches ±105 ps.
- **Fix:** none kept yet (docs/model.md, Stopped ring and PROP ratio); listed in signoff/pending.

## Bench loop: the model's table ran the lock code 0.2 to 0.4 % off the ring
- **What failed:** started from the settling run's snapshot, the model's phase ran away at
  40 to 85 ps a reference cycle at ss and ff, so its step response was three times slower than
  the settling run's; the transistor run found the model's lock word 0.26 % fast on the
  transistor ring at tt.
- **Cause:** the model interpolated its table linearly between codes 32 apart, and the fine curve
  bends hardest at its low end (the triode legs): a line reads up to 0.19 % low against points
  measured between (8 codes up). The loop bench's own table also had no vernier measurement, so
  the model's vernier ran at a ratio of 1.0.
- **Fix:** `model/run.py` writes each band as a monotone cubic through its measured points, every
  4 codes below code 64 and every 8 above (0.04 % against the same points); the loop bench
  measures the vernier at bands 8 and 13 as `osc.py` does, and scales the model's table by the lock
  code's frequency at 250 points a cycle over 50 (0.18 to 0.23 %), the fit's time step. The step
  comparison still misses (51.6 % at tt, 288 % at ss): at tt the model answers faster than the
  settling run, at ss its ring still runs about 0.1 % slow from the snapshot (signoff/pending).

## Transistor run: the pins' code from the step file, not the snapshot
- **What failed:** in CI's sign-off run at ff the transistor run stopped at its start: the logic's
  outputs after the preset differed from the pins of the open-loop start in the dither bit, so
  bench loop exited and every ff figure of the bench went unmeasured.
- **Cause:** the step file logs the DCR's inputs at the last FCLK rise, 2 ns before the snapshot,
  and a PSC edge in between had moved the delta-sigma's dither.
- **Fix:** the open-loop start and the output mask take the code from the snapshot's own
  registers (dco_code's and the delta-sigma's), and a difference from the log is printed.

## Logic: FLAGS[4] on healthy starts, and a search stop on a count within 2 % not kept
- **What failed:** the search's stop test, (|c − T| + 1)·50 < T, stops only on c = T for N ≤ 12,
  so a search whose count lands within one of T goes on to another window. On the drawn ring's
  blocks records, 38 / 24 / 0 of 84 cold starts at tt / ss / ff count on past a window within
  2 % of T (`search_ran_on`) and lock in up to 11.00 / 11.28 / 7.90 µs (limit 12). Where the
  fifth window also misses T, FLAGS[4] rises on a healthy start. None did on these records
  (row `search_flag_quiet`, 84 starts a corner, and 84 on an ff table at 125 °C).
- **Cause:** two stops on a count within 2 % (|c − T|·50 < T), with the code corrected from the
  counts by the existing preset, were tried on the same records, and each worsened a listed
  miss. (1) The stop kept the window's band, which could leave the code far from the aim. At tt,
  N = 13, window 3 (band 11, fine 39, count 106 for T = 104) stopped at fine 26, and after a +2 %
  standby drift the relock ran into the rail (two of eight seeds never relocked; relock at tt
  went from 1.86 µs to none). (2) A stop whose corrected code lay more than B/2 from the aim took
  one more window on the aimed band, and the preset was set in the same cycle as before, so every
  search that did not change ran exactly as before. Lock fell from 11.00 to 9.42 µs at tt and
  from 11.28 to 9.70 µs at ss, ff did not change, relock held at every corner and the ss
  slow-step bad relocks fell from 11 to 7. But at ss, 3 of 4 band-edge ramps lost lock instead
  of 2. The new loss, ramp_n10_dn, had the same preset code and ramp and peaked at 107 ps
  instead of 92 ps once the cold lock came 1.7 µs earlier. A version that spent one extra FCLK
  cycle before the preset changed no search result at N = 16, yet moved the ss slow-step bad
  relocks from 11 to 48 and the ff PROP ratio misses from 12 to 14. The listed misses move with
  the loop's timeline, not only with its codes.
- **Third attempt**, on the 1.35 um ring's records with MON[7:4] = 3: the stop of (2) cleared
  FLAGS[4] on healthy starts (2 / 5 / 0 of 84 to none) and took the lock from 11.06 / 11.32 to
  9.40 / 9.84 us at tt / ss (ff unchanged at 11.28), but slow_step_relock went from 0 / 6 / 0 to
  5 / 2 / 6 bad relocks at tt / ss / ff.
- **Fix:** the logic keeps its stop test, so a search still counts on past a window within 2 %
  and the lock figures stay as they were. After the fifth window FLAGS[4] now rises only when
  that window's count is outside 2 % (|c − T|·50 ≥ T); the flag drives nothing else in the
  loop. On the blocks records of CI's run on 9737709 the model's flags went from 2 / 5 / 0 of 84
  healthy starts to none, and it printed every other figure unchanged at each corner. The model
  prints the search's figures (`search_flag_false`, `search_ran_on`, `search_err_pct_max`) and
  starts the ring at four phases against REF at every N.

## Ring: the band and vernier switches saw up to 3.3 V
- **What failed:** each band unit was a MIM from the stage node to its plate, a PMOS 4/0.15 from
  the plate to VDD and a 200 kohm bleeder to VSS. An off plate swung about ±0.9 V around the
  0 V its bleeder set, and further after RUN's rise, while its switch's gate and source sat at
  VDD; an on plate bounced 0.2 to 0.3 V past VDD with its gate at 0. Bench stress on the drawn
  ring at tt: 3.30 V worst (|Vgd| of an off switch at the top band), 1.98 V with every switch on,
  against the 1.95 V to which the kit models its 1.8 V devices. The range benches measure
  frequency only, so nothing had looked at the devices' voltages.
- **Cause:** a switch from a plate to a rail sees the plate's whole swing: off, the MIM couples
  most of the node's swing onto a plate that the switch does not hold; on, the MIM's displacement
  current through the switch's resistance lifts the plate past the rail while the gate sits at
  the other one. A 20 um switch still let the on plate 65 mV past VDD at tt and took 30 % off the
  bare top band through its junctions; a bleeder to a mid-rail bias needs a source that sinks
  every on plate's current.
- **Fix:** each capacitor hangs from VSS behind a transmission gate from its stage node (NMOS 4/0.15
  low-Vt and PMOS 3/0.15 for a band unit's half, 0.42/0.15 for a vernier sub-unit), so the gate's terminals stay inside
  the node's swing, on or off, and its gates swing 0..VR from two inverters on VR a bit. With the
  gates driven to VDD the worst switch at ff was 1.952 V on the bare ring (the nodes dip a few
  tens of mV below VSS). The bleeders are gone. Bench stress on the drawn ring with 1.35 um sub-units (CI's
  sign-off run on 9737709): 1.793 / 1.694 / 1.881 V at tt / ss / ff.

## Ring: 2/2 um transmission gates made the band step fall by half over the bands
- **What failed:** the first transmission gates (NMOS and PMOS 2/0.15, standard Vt, gates 0..VR,
  vernier 0.42/0.5) passed the stress bench, but on the drawn ring the model's rows fell: lock
  15.42 us at ss, relock none within the run at tt and 12.36 us at ff, search_flag_quiet 1 / 17 / 1
  (bench blocks by hand at tt / ss / ff). The period's step a band ran 177 ps at band 0 and 79 ps
  at band 14 (tt), against 149 and 128 on the PMOS-switch ring, and the vernier ratio was 0.89 /
  0.72 / 1.01.
- **Cause:** a transmission gate conducts least at mid-swing, where the edge is timed; behind a
  weak one the capacitor counts less as the edges get faster, so the band step shrinks with
  frequency, and the search's false position, which takes the period as linear in the band
  code, ran out of windows. The gates at VR rather than VDD took a further 0.1 to 0.4 V of
  overdrive, most at ss, and the long vernier gate moved the vernier's share with the corner.
- **Fix:** NMOS 4/0.15 low-Vt and PMOS 3/0.15 (two fingers each), the vernier 0.42/0.15 with a
  low-Vt NMOS: steps of 191, 190, 181, 162 and 138 ps over bands 0-4, 4-8, 8-12, 12-14, 14-15
  on the drawn ring at tt, for 3 % of the bare top.

## Ring layout: the 4/0.15 and 3/0.15 band gates in one finger missed the ss top
- **What failed:** drawn as one NMOS finger of 4 um under one PMOS finger of 3 um, each band
  gate put a 4 um and a 3 um node-side diffusion on its node whether it was on or off. The
  extracted ring's ss top (band 15, u 255) ran at 868.9 MHz, below the 880 MHz of R6.
- **Cause:** at the top every unit is off and leaves its node-side junctions on the node, and
  the taller node columns added 1.2 fF of wiring to p0 (19.4 against 18.2 fF extracted).
- **Fix:** each gate is two fingers (2 x 2.0 um and 2 x 1.5 um) round one node column that both
  share, which halves the node-side junction and shortens the row. The ss top was then 940.5 MHz
  extracted (`python3 benches/measure/osc.py --corner ss --point 15 255 --f-guess 1500 --drawn
  build/extracted/ring.spice`, both drawings).

## Ring: 1.6 um MIM sub-units left 21 % of band overlap
- **What failed:** with the 4/0.15 and 3/0.15 gates and 1.6 um sub-units (49 fF a unit), the
  drawn ring's band overlap was 21.2 / 23.8 / 21.3 % at tt / ss / ff (limit 25), the relock
  4.60 / 4.24 / 13.44 us (limit 2; 1.86 at tt and 1.84 at ff before the gates), the ss lock
  12.66 us (limit 12) and FLAGS[4] rose on 13 / 13 / 12 healthy cold starts (CI on 756e0b0 and
  bench blocks by hand).
- **Cause:** gates driven 0..VR pass less of the fine code's change, so the fine span fell from
  20.4 to 18.3 % of f while the band step rose from 11.6 to 13.6 %. The search then often left
  the code within 35 codes of the bottom, where a +2 % drift after standby needed a band move.
- **Fix:** sub-units of 1.35 x 1.35 um (36 fF a unit), band overlap 40.1 / 38.1 / 42.4 %, lock
  11.06 / 11.32 / 11.28 us (bench blocks by hand on e3faf67). The bottom at ff rose from 360.1
  to 431.4 MHz, inside R6's 455.

## Logic: the swap's first estimate was the bleeder ring's residual
- **What failed:** on the 1.35 um ring, the relock at tt N = 15 with +2 % drift took 3.5 to
  4.2 us, and the band-edge ramps lost lock in 4 / 0 / 4 of 4 runs at tt / ss / ff (model on
  the blocks records of e3faf67).
- **Cause:** MON[7:4] reset to 12/128, the swap residual of the ring whose band switches went to
  VDD. The transmission-gate ring leaves 3.1 / 7.5 / 1.8 %. After the wake's pull-in, I sat under
  WALK_LO and the walk's first swap (band 12, v 0 to band 11, v 16) came 7 % of a band step off,
  so the phase ran to 900 ps and lock fell.
- **Fix:** MON[7:4] resets to 3/128, the tt ring's residual. Relock 1.878 / 3.898 / 1.878 us
  (the ss runs at N = 11 with +2 % drift swap with a 5 % error and stay a listed miss), ramps
  lost 0 / 3 / 3 of 4. The residual moves with the corner, so one register value cannot serve
  all three (`band_substeps`).

## Logic: U's table set again from the 1.35 um rings, not kept
- **What failed:** on the 1.35 um ring the proportional step at g = 1 fell to 3.77 % of f at ff
  (band 3, codes 103 and 104), under the 4 % the proportional bank is sized for.
- **Cause:** with the band gates on VR the ff ring's fine gain a code is about a seventh below
  the curves band_search's `un` table was set from, and from code 176 the twelve-leg bank at full
  scale cannot give 4.4 % at ff.
- **Attempt:** the table set again, the least n giving 4.4 % over each 16-code segment at every
  band within 485 to 825 MHz at tt, ss and ff (segments 0 to 11 one to six mantissa steps up).
  α_p rose to 5.19 / 5.17 / 4.51 % at its least, but the tt relock went from 1.878 to 2.718 us
  and the PROP ratio misses at tt from 11 to 15 of 16 (model on the blocks records of CI's run
  on 9737709), with the transfer windows' bias tables `ub` and `uh` left as they were. The
  table was not kept, and `prop_step_cover` stands open.

## CI: the sign-off run past its 120 minutes
- **What failed:** CI on c5af0e5 was stopped at 120 minutes, after the sign-off run's spec checks
  and before its faults ended; a local run on 9737709 had taken 114 minutes.
- **Cause:** bench loop (62 minutes a corner) started only when bench blocks ended, and its ring
  fit gave every VR plateau fourteen cycles at the lowest band's floor frequency, so the higher
  plateaus ran 21 to 42 cycles. Bench transistor measured its oscillator table on one process
  while its slot had two, and bench stress ran its five decks one at a time.
- **Fix:** each fit plateau runs ten cycles at a lower bound of the ring's frequency at its own VR
  (f within 0.003 % of the longer plateaus on the same waveforms), and the transistor bench's
  table, DCR record and the stress decks use both processes, with their records unchanged. CI on
  3ea76cd took 74 minutes (loop 46.1 minutes a corner at most, the fit 11 to 13).
