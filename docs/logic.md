# SECAL loop logic: design notes

One module a file in `rtl/`, SystemVerilog, `timescale 1ns/1ps`; compiles in Icarus 13
(`-g2012`), Verilator 5 (lint clean with `-Wall` but for file names and unused bits) and Yosys
`read_slang` + `synth -top secal_logic`. Tests: `python3 tests/run_logic.py`. Registers:
`docs/registers.md`. Codes, signs and ports: `docs/design.md`.

## Clock domains and crossings
| domain | clock | modules |
|---|---|---|
| REF | reference, always running | `regs`, `wake`, `windows`, `monitor` |
| FCLK | divider output (stopped in reset and standby) | `seq`, `band_search` (+ `divu`), `pi_filter`, `algc`, `lock_detect` |
| PSC | prescaler output (stopped in reset and standby) | `psc_count`, `dco_code`, `dsm` |

- `rst_sync`: `rst_n` asserts every domain at once; each releases on its own clock.
- `sync2`: two-flop synchroniser for levels (standby request, restart, open loop, codes valid,
  resync acknowledge toggle to FCLK; acknowledge, in-restart, lock, heartbeat, resync request
  toggle to REF).
- `xing_word`: toggle-and-hold word crossing with acknowledge; the source takes a new word only
  when the last was acknowledged, so a word is never taken half-changed; an offered word that finds
  it busy is skipped (only latency). Used for: the DCO word {band, W 8.16, P} FCLK→PSC (one
  crossing, R4); search and monitor counts PSC→REF; the search result REF→FCLK; the window request
  FCLK→REF; the configuration (with N) REF→FCLK; the status snapshot FCLK→REF.

## FCLK
- `seq`: states RESET, SEARCH, RESYNC, PULLIN, XFER, TRACK, CAPTURE, FREEZE (standby). Owns the
  band register.
  - SEARCH → RESYNC: `wake` drops SYNC and PFD RSTB for one REF cycle and raises them on a REF
    edge (a toggle request and acknowledge through `sync2`), so the first comparison after the
    search is within one CK of zero phase; before, the divider's phase after the search was
    anywhere in the reference period and capture slewed for up to ~1 µs. The request goes out
    once a DCO word taken after RESYNC began has reached PSC, so the divider restarts on the
    code the loop locks on (the last search code, or a host preset): a restart while the old
    code still ran left the first comparison up to 16 ns off. The proportional word is off in
    RESYNC.
  - PULLIN (after RESYNC, and after a wake with codes valid): g = 1, ALGC held, one 8-cycle
    transfer window (below). With U normalised the step at g = 1 is about 5 % of f at every
    code, so a ±2 % standby drift or the search's residual is held by the proportional path,
    and the window moves it into I. After the resync it first waits for the PROP word to reach
    the DCR. It replaces a ramp of I that followed runs of the sign, which the normalised step
    no longer needs.
  - XFER, the transfer (R1) run as a gain schedule: windows of 8 cycles down to 2^-2 and of 16
    below (their finer mean leaves TRACK less to take: relocks of 2.3 to 2.8 µs at tt went to
    1.8) move the mean proportional correction into I; a window that held the phase (sign mean ≤ 3/4) lets the
    next one run at a quarter of the gain (the ALGC's y2 is loaded); one that did not runs
    again at the same gain (at most 12 windows). After the pull-in the schedule is 2^-1, 2^-3,
    then TRACK at 2^-5: the pull-in's window leaves a residual of a fraction of the step, which
    2^-1 holds, so the first octaves are saved (relock 1.8 µs against 2.2 to 3.2 with windows at
    1, 2^-2, 2^-4 after the window). After a loss of lock (CAPTURE) and after a rail band move
    the schedule is 1, 2^-2, 2^-4, then TRACK at 2^-5. TRACK from 2^-5 (not 2^-4): a TRACK
    entered at 2^-4 with up to 1.5 LSB left let the gain surge after lock past 100 ps (ss N =
    13).
  - TRACK: the ALGC runs, but does not fall until a first window at the entry gain has held
    (`algc.no_fall`; commit 3b1d587, back in); lock detection on; transfer windows of 16 cycles go on until
    lock and until the gain is within 2 g_min, then one window of 128 cycles (its finer
    mean leaves the sign nearly unbiased at g_min), then the background transfer (F9, F18):
    windows of 128 cycles for as long as the gain stays within 2 g_min. When the gain rises
    above 2^-6 in a 128-cycle window (a drift the proportional path carries), that window is
    dropped and 16-cycle windows take over at once, so the drift goes into I before the ALGC's
    geometric rise overshoots. A fine code near a rail (I ≥ 232 or ≤ 24) walks the band through
    the vernier (below). Loss of lock → CAPTURE at g = 1 (first sign change) → XFER.
  - Acquisition (CAPTURE, XFER): a fine code at a rail (I ≥ 247 or ≤ 8) moves one whole band
    (v kept) and re-centres I through the fine curve L, 64-cycle hold-off; at band 0 and 15 the
    rail event, never a wrap (R6). Only the walk moves v: a jump of v to 16 at band 15,
    re-centred through L, overshot at ss (a top band step of ~15 % of f) and the loop went back
    and forth between (15, 16) and (14, 16) on the schematic ring of 15 units and the vernier.
  - Every band move (both kinds) waits one FCLK cycle for the filter's adjust, so band, v and
    I change on the same FCLK edge and the word crossing never takes one without the other (R4;
    before, the band moved a cycle ahead of I).
  - FREEZE (standby): I, ALGC and state held, lock dropped. The wake gain is loaded at entry and
    the acknowledge waits until a DCO word carrying its PROP word has reached PSC (FCLK stops
    with SYNC: there is no later cycle to send it, and a wake that starts with the old PROP of
    g_min lets a drifted ring run away for ~7 cycles). Release → PULLIN if codes are valid,
    else SEARCH (case 3).
  - Every transfer window opens only once the DCR holds a word taken after the last I move or
    gain load (`xload`, then the crossing not busy: the word crossing's ~5 FCLK cycles); a
    window that opens earlier counts the old bias a second time and overshoots.
  - Heartbeat: a bit that toggles every 4 FCLK cycles.
- `band_search`: target T = 8N counts in 64 REF cycles. Windows: band 8 at F_AIM; the end it
  points to at F_AIM; then false position on 1/count over x = band·B + L(F), which sets band and
  fine together; ≤ 5 windows (R5).
  - L is the DCR's fine curve linearised: the triode legs compress the gain per code about 7:1
    (0.21 % of f at F = 0, 0.065 % at 128, 0.03 % at 247, tt; ss and ff within 5 %), so
    L(F) = 1024·ln(f(F)/f(0)) from the measured tt ring's band 8, piecewise linear in 16-code
    steps (17 points), with its inverse in 16-unit steps. B, the band step in units of L
    (2^-10 of f), is measured from the first two windows: B = 2^10·T·|c2 − c1|/(c1·c2·|b2 − b1|).
  - Aim: the middle of L (L = 111, F_AIM = 70), not code 128: the bands are chosen so that
    |L − 111| ≤ B/2, which leaves a ±2 % drift inside the fine range (from F ≈ 190, where the
    old aim often landed on the measured curve, −2 % ran into the rail) and puts the lock code
    where the gain per code is 0.07 to 0.17 % (α_p 2.3 to 4.3 % of f at tt and ff; F17).
  - Stop on the true 2 % bound (F12): a count is the true one ±1, so stop when
    (|c − T| + 1)·50 < T, i.e. c = T for N ≤ 12, |c − T| ≤ 1 for N ≥ 13. After 5 windows: preset
    from the last pair and go on, with the flag raised only when the fifth count is outside 2 %
    (|c − T|·50 ≥ T).
  - Preset of I: false position between the last two points (fine only, through L), or
    dL = 2^10·(T − c)/c from the last count. Not bracketed: flag, park at that end, preset, go on.
  - Windows back to back (F15): every search code carries a tag in the DCO word (it toggles on
    the FCLK edge that puts the code into the word, one cycle after `seq` takes it); in the
    search the word crossing loads only a new code, so it is idle when one comes. A tag turn
    waits until a word carries it, so two codes set while the crossing is busy give one turn
    with the newer code, never two turns that cancel (F23: no window opened after a restart cut
    a search just begun). A search cut by a restart holds `seq` in RESET 128 cycles before the
    next one, so that REF sees the old search end and drops its tag or window. The PSC domain
    applies the word with its tag (`dco_code.tag_q`); REF sees the tag change through a
    synchroniser and `windows` starts the count 2 cycles later. The count of a whole window
    (`psc_count`: a rising boundary opens it, a falling one closes it) goes straight from PSC to
    FCLK; through REF only when no count came (stale), so the search never waits forever. The
    PROP legs are off during a count (`seq`: no P in SEARCH). The model asserts that each window
    starts within 6 REF cycles of the PSC domain taking a new code, with no PROP leg on and no
    DCR input moving during the count, and prints the gap from a window's end to the next
    start: 20 to 28 REF cycles, up to 51 at tt where window 2 is band 0 or 15 (the slow FCLK
    then runs two divisions), against 26 to 38 (and 33 read from the transistor loop) before.
  - A rail band move in acquisition re-centres I through L (`rc_up`, `rc_dn`: the fine code that
    keeps the frequency one band up or down), not by B in nominal LSBs. For the vernier walk it
    gives `cpl`, the codes a unit of L in I's 16-code segment (16/(L(16k + 16) − L(16k)), Q2.8).
  - Three more tables on I[7:4] serve the filter, computed once from the measured rings and
    typed in. `un`, U's normalisation n: the least (8 + m)·2^E/16 that gives α·U·K_f ≥ 4.4 %
    of f over the segment on the tt, ss and ff rings, in every band that reaches 485 to
    825 MHz there (the curves differ from L by up to 15 % in some bands, so a table from L alone
    left 4.16 % at ff); from code 192 the PROP word saturates at 4095. `ub` and `uh`, the bias
    of a window at g = 1 and at 2^-1: the mean correction (2d − 1)·s that holds the frequency
    with steps ±s about I, d·L(I + s) + (1 − d)·L(max(I − s, 0)) = L(I), at the segment's
    middle (codes 12 and 24 in the two lowest segments; from code 192 from the measured
    curves, which L does not cover past code 255).
- `divu`: restoring divider, QB quotient bits a cycle; the search uses 16 bits at 4 a cycle (4
  cycles), which keeps the gap between windows short.
- `pi_filter`: U = 2^S·n LSB, n the fine-gain normalisation of I's code (F17, F25, F32), so
  that α·U·K_f, the step at g = 1 in % of f, is the same at every code. P = g·n·2^(S−a+5)
  (= 2gαU·16) saturated at 4095, zero in search and resync; I ← I + g·n·2^(S−b) LSB with 20
  fraction bits, clamped to [0, 256); α and β never change. n = (8 + m)·2^E/16 from
  `band_search`'s table `un` (16 entries on I[7:4]: E 2 bits, m 3 bits), so g·n is three
  adders and a shift of the gain word, with no multiplier on FCLK; the mantissa holds n within
  6 % of its target.
  - Transfer window (k latched at its start): it opens at the first sign change after the
    start (or 2 cycles later) and closes at the first sign change after 2^k cycles (at most
    1.5·2^k), both crossing cycles inside. Just after a crossing into sign e the phase is e·s/2
    on average (s the step), so the phase moved in the window is taken out:
    Σ e·P − (e_a·P_a + e_b·P_b)/2; I += that sum /32 over the window length (n = 2^k + r cycles,
    taken as 1/2^k·(1 − r/2^(k+1)), within 12 %). A window of a steady pattern moves I by its
    exact mean (unit test). `xfer_fine`: the sign mean was ≤ 3/4 (the phase was held).
  - The curve's bias: on the concave fine curve the step's halves differ (about +4 and −7 % of
    f at g = 1), so a window reads the mean high by `ub` LSB at g = 1 and `uh` at 2^-1, which
    is taken out (`band_search`'s tables on I[7:4]: ub −17 to 46 LSB, uh −4 to 15; negative in
    the lowest segments, where W − P/32 saturates at 0). Below 2^-1 the bias is under a
    sixteenth of the step. A dead zone of a quarter step at g = 1 did this before; with the
    normalised step it lost drifts of up to 1.2 % of f, which the window at 2^-1 could not
    hold.
  - A hold (standby, open loop) drops an open window; so does a band move's adjust (10.8 codes,
    fractional: a vernier sub-step is 1 to 20 codes and its compensation must be right to a
    fraction of one). `xfer_small`: the window's sign mean was ≤ 1/4 (little left to move).
- `algc` (reference paper III.B–C: two cascaded leaky integrators, the first fed by the sign):
  y1 ← y1 + γ1(e − y1); y2 ← y2 + γ2(x2 − y2); g = y2 ≥ g_min (y2 floored), in Q2.20 / Q1.15.
  The second stage's input is a dead zone on |y1| instead of the paper's e·|y1|:
  - |y1| < 1/4 (alternating signs, the dither's pairs, a small bias, noise): x2 = 0, g falls at
    γ2 a cycle to g_min;
  - 1/4 ≤ |y1| < 1/2, or a run just broken: x2 = y2, g holds (a residual the transfer takes);
  - |y1| ≥ 1/2 and the run goes on (the sign held ~11 cycles with γ1 = 2^-4): x2 = 4·y2 (1 above
    1/4), g rises ×(1 + 3γ2) a cycle.
  Why: with e·|y1| a mean sign m (the bias that holds a residual frequency through the
  proportional path) gives y2 → m·|m|, and random-looking signs (the first-order dither at g
  near g_min) give ≈ γ1/2, so g settled near 2^-5 and held the loop bandwidth at ~15 MHz; the
  dead zone lets g reach g_min (R9), and the geometric rise keeps a slew's gain surge small.
  Loads: init (y1 = 0, y2 = 1), wake (2^-gw), schedule (2^-ls). Outputs `run_s` (|y1| ≥ 1/2)
  for lock_detect.
- `lock_detect`: lock after a block of 16 cycles, each with y2 ≤ 2^-lk (2^-4) and no run
  (`run_s` low), in which at least 6 cycles change sign (lk_cnt/2 − lk_cnt/8). A
  noise-dominated loop (random signs with a small gain) locks; a slewing one (runs) does not.
  Loss (design review, F7 and F16), either of: a run of equal signs of run_len(N, g0) cycles,
  g0 the gain latched at the run's first sign (the ALGC raises g during any run, so a rule on the
  gain seen later disarms itself): 44 at every N by default (registers LOCK and MON), 3/4 of it
  for a run begun at ≥ 16 g_min and 1/2 from 32 g_min; or y2 > 2^-2 for 8 cycles (the
  proportional step alone then swings the phase by g·α·U·K_f of a period: after a 1 % step on
  the measured table the loop held g ≈ 0.85 with alternating signs and 2.6 ns of error, no long
  run). The length sits above the longest healthy run the model shows (`run_max_locked_nN` and
  `_gK` of `model/run.py`): 41 on the measured tt table with the budget's placeholder ring noise,
  40 on synthetic tables with twice it, at every N; 30 on the tt table without noise. A sign is
  all the detector gives (RUP and RDN are the sign and its complement when UP and DN both pulse
  every cycle), and a healthy loop at g_min in the ring's noise makes runs of ~40 with the phase
  held within 50 ps while the ALGC rises: a 0.3 % step from g_min is no different until its run
  outlasts them, so lock falls 28 to 48 cycles after a step (the phase 0.2 to 8.6 ns by then).
  The gain rule's threshold in phase follows the ring's fine gain (F17): at 2^-2 it dropped one
  healthy loop in 137 runs (g 0.31, phase within 77 ps), at 2^-1 it would miss 137 ps swings.
  A `lost` pulse toggles `ev_lost` (FLAGS[6] in REF). The detector also watches a locked loop
  in open loop, so the monitor-latency test loses lock with the filter held (seq enters
  CAPTURE and loads g = 1 only once open loop clears). The threshold 2^-4 holds the phase: with U normalised the step at
  2^-4 is 0.3 to 0.4 % of f (65 to 80 ps of phase a reference period) at every code, TRACK is
  entered at 2^-5, and the largest |pe| from a relock's lock rise to the end of its run is 52,
  93 and 51 ps at tt, ss and ff (ss: N = 12 with +2 % drift, where the relock lands under the
  walk's threshold and the first moves follow at once; the earlier schedule reached 250 ps with
  the same threshold, see failures). Also counts RUP − RDN over 256-cycle
  blocks for the monitor, and whether the gain word rose above 2^-2 at any cycle of the block
  (its peak, for the monitor's gain flag).

## PSC
- `psc_count`: two channels, each counting PSC edges between boundary toggles from REF (through
  `sync2`: both ends move by the same two edges, so a count is true ±1).
- `dco_code`: W − P/32 (so the BBUP step is ±P/32 about W, up to ±128 LSB with the 12-bit
  PROP word), saturated at 0; integer → FINE_T
  (thermometer of 16s) and FINE_B, fraction → `dsm`; band → BAND_T; the vernier v → BAND_V
  (thermometer, BAND_V[j] high takes sub-unit j off); P → PROP. The word {tag, band, v, W, P}
  crosses whole; every output is a PSC flop: all DCR and ring inputs change on one PSC edge
  (R4). Reset code band 8, v 0, F 128, P 0.
- `dsm`: first-order accumulator of the 16-bit fraction, carry → DITH.

## REF
- `regs`: host port and registers; N write handshake (R11); sticky flags.
- `wake`: cold start and wake: DCR_EN, 3 REF cycles, RUN, prescaler RSTB, then SYNC and PFD RSTB
  on one REF edge; standby: request → wait for `seq`'s acknowledge (≤ 64 cycles, else time-out flag
  and codes invalid) → SYNC and PFD RSTB low → prescaler RSTB → RUN → DCR_EN (R8). The request to
  `seq` stays high until SYNC rises again. Resync on `seq`'s request (end of search): SYNC and
  PFD RSTB low one REF cycle, up on the next REF edge; a request not begun when standby comes is
  dropped. Codes valid: set by a lock (not the stale one) or a host preset written in restart;
  cleared by reset, restart as it begins, a write of N, an acknowledge time-out and a stale
  clock (F20).
  Stopped-clock watchdog (F8, F20), here and apart from the monitor's arming: armed in W_ON with
  SYNC up from 4 REF cycles after SYNC rose (the first FCLK comes N CK after SYNC, the first
  heartbeat toggle 4 FCLK later) until standby or restart begins. An FCLK heartbeat missing 16 REF
  cycles, or a monitor window without a PSC count, is a stale event: FLAGS[7], codes invalid,
  `stale` latched (the `lock` pin low until a fresh lock after the reacquisition) and `reacq`
  holds seq in restart, so it searches. No restart reported within 64 cycles (FCLK stopped): the
  acknowledge time-out (FLAGS[5]) holds the FCLK domain in reset (`dom_rst`, with the REF ends of
  its crossings and the search windows, `rst_x_n`) through a stop and restart of the ring in the
  standby and wake orders; the PSC domain keeps its word and takes the reset code on a PSC edge.
  Once `seq` takes a reacquisition the watchdog arms again from zero, 48 REF cycles later: the
  heartbeat's age from the stop and a monitor count lost in it (up to 32 cycles after the ring
  restarts) raised a second stale event, whose restart cut the search just begun (F23).
  A standby acknowledge time-out takes the same reset: a sequencer that missed the standby cannot
  come back in tracking on its old lock.
- `windows`: search window on request (2 settle cycles, 64 cycles, result or 0 with `stale` after
  32 cycles); monitor boundaries every 128 cycles while running.
- `monitor`: frequency flag at \|count − 32N\| ≥ 2 over 256 cycles, compared every 128 cycles
  (the sum of the last two half-window counts: the middle boundary cancels, so the sum is the
  256-cycle count), which cuts the worst latency from about two windows to about one and a
  half (model: 255 REF cycles from a move made once the monitor is armed). Armed at the first boundary ≥ 256 cycles
  after lock; a window (or RUP/RDN block) is compared only if it started armed; disarmed by
  standby, restart, N and a stale clock (R12); a loss of lock does not disarm it. A half window
  with no count within 32 cycles goes to the watchdog (`cnt_stale`). Flags (F10): frequency
  (above); phase at \|RUP − RDN\| ≥ 128 of 256 (a sign mean ≥ 1/2 held over a block: the model's
  healthy locked runs reach 88 with the ring's noise); gain when the block's peak gain word rose
  above the loss threshold 2^-2 (healthy peak 0.14 with the placeholder noise, 0.24 with twice
  it); lock lost; stale clock. Each is raised by its own fault in the model (`modes` runs) and by
  no locked run.
- `lock` pin = lock from `seq` ∧ running ∧ no stale latch ∧ no restart ∧ no forced reacquisition.

## Band moves while locked: the vernier walk (F9, F14, F18, F19)
The ring (cells/ring.spice) has 14 band units and BAND_V, a 15th unit in 16 equal MIM
sub-units: the code is (b, v), b the band (band_t[13:0] to the ring; band_t[14] reaches no pin),
v = ones in BAND_V; band 15 is every capacitor off (`dco_code` drives BAND_V all high there), so
the search's 16 bands are the ring's whole range. (b, 16) runs as (b + 1, 0) but for the swap's
residual (the drawn ring, extracted, tt: 1.6 % of a band step at band 8, 3.0 % at band 13;
`vernier_ratio` 0.977; 0.936 at ss, 1.005 at ff); (14, 16) is band 15 itself. `seq` in TRACK, I at a walk threshold (≥ 232
or ≤ 24, inside the acquisition rails, so that a walk has codes left while it settles):
- up: v < 16 → v + 1 (a sub-step; from (14, 15) it lands on (15, 0)); v = 16, b < 14 → the swap
  to (b + 1, 0); band 15 → the rail event. Down: band 15 → a sub-step to (14, 15); v = 0, b > 0
  → the swap to (b − 1, 16); v > 0 → v − 1; (0, 0) → the rail event. Never a wrap.
- Each move is compensated in I on the same FCLK edge by its learnt fine code. Four values: the
  sub-step and the swap, walking up (at the top rail) and walking down (at the bottom rail),
  where the fine gain a code differs up to 7:1 (F17). Each is the integrator's settled change
  over the last move of its kind, its adjust included, less the drift's share: the drift moved
  I by d over the T1 cycles from the last settle to the move, so over the T2 cycles of settling
  it moved I by d·T2/T1 (a small divider; the baseline restarts after 2^16 cycles). Without
  that correction the learnt values carried the drift over a settling (up to 20 µs where the
  gain stayed up): a negative compensation once (failures). Before the first move of a kind:
  the sub-step ρ·B/16 and the swap (1 − ρ)·B, B the search's band step in units of L (the
  relative period step at the lock frequency: period-linear bands), ρ = 1 − MON[7:4]/128 (3:
  the drawn ring's tt ρ 0.977; with 12, the value for the ring whose band switches went to
  VDD, all four band-edge ramps lost lock at the first swap at tt and ff), through `cpl`. The search now measures B also when the target is not
  bracketed (from window 1's count at band 8 and window 2's at the end band): at ss N = 16 it
  parks at band 15 and B stayed at its reset value 64, 2.5 times short of the top band's step.
  A host preset without a search keeps B = 64 (the reset value), which made the first sub-step
  40 % large in the logic tests: a walk after a preset should follow a search (known limit).
- A move loads a gain and holds the ALGC there (no rise, no fall) until its first transfer
  window ends: the proportional path carries the compensation's error while 8-cycle windows
  (until the move is learnt) move it into I; the ALGC then runs, its fall held until a window
  at that gain held. The gain: 2^-4 for a first move of its kind, every swap, and the first
  sub-step in a new band (after a swap: the sub-step in codes follows the band's step, 10 to
  15 % apart between the top bands at ss); 2^-5 for a learnt sub-step. With U normalised these
  are 0.3 and 0.16 % of f at both rails: 2^-4 covers the first estimate's 20 % error on a
  sixteenth of ss's 15 % top band step (0.2 % of f) while its limit cycle stays near ±40 ps,
  and 2^-3 would reach ±75 ps. (Before the normalisation the gains were 2^-3 and 2^-4, an
  octave lower where cpl ≤ 2 and two where cpl ≤ 1, and 2^-2 for a first sub-step near the top
  rail, to give about these steps where the fine gain a code differed 7:1.) Without the hold the ALGC's geometric
  rise passed 2^-2 and dropped lock with the phase within 80 ps; without the 8-cycle windows
  the first window's I came 24 cycles after the move and the run rule (22 equal signs from 32
  g_min) dropped lock.
- Settled: two transfer windows in a row with a sign mean ≤ 1/4 (`xfer_small`) and the last
  one's I in the DCR, ~1 to 3 µs (the gain's descent to 2 g_min is no test: a drift keeps the
  gain up). Then the next move may come. A move whose compensation lost lock is learnt once the
  loop is back in TRACK and settled (a poor first estimate is then used once only); standby,
  restart, a search or an acquisition band move drop it.
- One writer on I at a time (F18): the move's adjust drops the open window; the next window
  opens on a word taken after it.

Logic tests (`python3 tests/run_logic.py`: `loop_walk_up_n16`, `loop_walk_down_n10`; tb_loop's
DCO has the measured ring's compressive fine curve, the vernier with ρ = 0.977, band 14's walk
ending on band 15): cold lock, then a
preset near the threshold, then a ramp of ∓7 % over 700 µs (0.01 % of f a µs): up 18 sub-steps
and one swap, phase within 63 ps; down 25 sub-steps and two swaps (bands 2 → 0), within 74 ps;
no flag, `lock` held throughout. The status reads v (BSTEP[12:8]) as the vernier's.

Model, the drawn ring (`python3 model/run.py --osc OSC --det DET --dcr DCR --corner C`, the
records of `signoff sim signoff/secal.toml blocks --corner C` on the extracted ring, ρ of each
band as measured): cold lock, a preset, a ramp at 0.005 %/µs across one or two band edges, both
ways, low and high in the range. Lock is lost in 1 / 3 / 2 of the 4 ramps at tt / ss / ff, at
the first swap, where MON[7:4]'s tt residual meets the corner's (listed as `band_substeps` in
signoff/pending); at tt the peak phase error is 103 ps, and the fastest drift followed is
0.0025 %/µs (`ramp_drift_max_pct_us`, the ladder's runs `rampx_*`). The first helper's figures on the schematic ring's 17-row records (15
units and the vernier above them) are in docs/model.md with the plot `docs/img/ramp_walk_tt.png`.

## Figures (model, measured tables, 8 seeds a N, drift 0 and ±2 %)
These figures are of the ring whose band switches went to VDD, before the transmission gates;
the present ring's are in the README. Records of `signoff sim signoff/secal.toml blocks --corner C` on the drawn ring and the ten-leg
PROP bank (oscillator, detector, DCR), the ring's noise from `benches/measure/noise.py` on that
run's header and netlist; the DCR record widened to twelve legs with legs 10 and 11 at leg 9's
ratio until the twelve-leg bank's record exists. `python3 model/run.py --osc osc.json --det
det.json --dcr dcr.json --corner C` (the blocks bench's suite, 340 runs); the jitter budget by
`model/budget.py` on its figures. Before: the logic and model of the parent commit on the same
records (ten legs).

| figure | tt before → now | ss before → now | ff before → now |
|---|---|---|---|
| lock µs (worst of N) | 9.54 → 9.42 | 11.04 → 11.20 | 11.04 → 11.22 |
| relock µs (worst, judged to the end) | 2.12 → 1.84 | none at N = 16, +2 % → 1.86 | 3.28 → 1.86 |
| α_p at every lock code, % of f | 2.37–4.36 → 5.06–6.08 | 2.96–5.72 → 5.32–6.50 | 2.91–4.02 → 4.88–5.74 |
| bandwidth MHz (worst of N) | 3.30 → 2.29 | 5.09 → 2.86 | 5.01 → 2.50 |
| rj_model ps | 3.51 → 3.42 | 5.99 → 6.25 | 3.24 → 3.46 |
| rj_budget ps | | 3.81 | |
| ref_spur dBc | −73.4 → −66.1 | −71.4 → −73.1 | −73.9 → −66.2 |
| monitor_flag_cycles, monitor_false_flags | 257, 0 → 254, 0 | 286, 0 → 255, 0 | 286, 0 → 257, 0 |
| lock_false_losses, assert_errors | 0, 0 → 0, 0 | 2, 0 → 0, 0 | 1, 0 → 0, 0 |
| band-edge ramps lost (of 4), peak ps | 0, 71 → 0, 88 | 3, 582 → 2, 116 | 1, 63 → 1, 100 |
| bad_relock (slow steps) | 0 → 14 | 1 → 3 | 7 → 7 |

The α_p figures before are the static step of the ten-leg bank's full scale (±32 LSB); now they
are the logic's PROP word at g = 1 at each lock and relock code with the legs' weights. The
bandwidth's jitter transfer is measured with 5 ps of reference modulation against 4 to 6.5 ps
rms of detector phase error, so its peaking reads 0.3 to 4.5 dB from run to run and is no
figure to design on. `bad_relock` counts comparisons past 100 ps under a lock that rose after a
1 % step over 5 µs (a fault 40 times faster than the drift the walk follows): the shorter
schedule declares lock sooner after it, with the ramp's residual still in the proportional path
(known limits).

## Figures of the modes (model, measured tt table and detector, no ring noise)
`python3 model/run.py --osc osc.json --det det.json --corner tt` (the blocks bench's suite, 320
runs, 62 s at two jobs; `osc.json` and `det.json` from `benches/measure/osc.py` and `det.py` at tt):
- Frequency steps of ±0.3, ±1, ±3 % while locked (N = 10 and 16): lock falls 43 to 48 cycles
  after the step, the phase 1.6 to 8.4 ns by then (`loss_cycles_max` 48, `loss_missed` 0); relock
  2.2 to 7.6 µs. Slow steps (1 % over 5 µs, 0.3 % over 2 µs; the gain rises first): lock falls 45
  to 52 cycles into the ramp with the phase at up to 540 ps before it.
- The ring stopped 2 µs, 10 and 300 cycles after lock and after a wake (N = 10 and 16): `lock`
  low 17 to 18 cycles after the stop (a stop 10 cycles after a wake comes before lock), a fresh
  lock after a search 7.9 to 9.5 µs after the restart, never a lock on a wrong phase
  (`bad_relock` 0); stale clock and acknowledge time-out flags. A standby requested during a
  stop: acknowledge time-out, reset, search on wake, lock 8.1 to 9.5 µs.
- Flags by fault: frequency in 32 of 32 monitor moves, phase in 5 of them and 1 step, gain in 12
  steps and ramps, lock lost in every step, ramp and monitor move, stale clock in 8 of 8 stops;
  `monitor_false_flags` 0, `monitor_flag_cycles` 257, every relock and dither run held 20 µs
  armed but the four N = 16 relocks after a +2 % drift, whose phase reached 110 to 121 ps (the
  same on the logic before this work).

## Where this leaves the architecture and the paper
- R1: α = 2^-4 and β = 2^-14 never change. The transfer moves the mean proportional correction
  into I more than "once, again if over one LSB": through acquisition as the gain schedule's
  windows, in TRACK until lock and the end of the descent, then one 128-cycle window, then
  the background transfer in 128-cycle windows (16-cycle ones while a drift raises the gain).
- Architecture, U: normalised to the fine gain of the code (F17, F25, F32) by a table on I's
  segment rather than from the search's last window (whose counts do not separate the fine gain
  from the band step): a shift and a 3-bit mantissa of the gain word, no divider or wide product.
- Architecture, wake: "holds I for 16 cycles of pull-in" became one transfer window at g = 1 and
  a schedule from 2^-1; the wake gain is loaded at standby entry; a resync of the divider
  follows the search, once the code to lock on is in the DCR.
- Architecture, lock: "|y| ≤ 2^-5 for 16 cycles with alternating signs" became y2 ≤ 2^-4, no ALGC
  run and ≥ 6 of 16 sign changes (above).
- Paper III.B: the second stage's multiplier e·|y1| became a dead zone on |y1| (above); the two
  cascaded leaky integrators, the first fed by the sign, stay.

## Known limits
- The walk follows a drift of 0.005 % of f a µs at tt (`ramp_drift_max_pct_us`, drawn ring's
  records), below 0.0025 at ss and 0.0025 at ff, where the band-edge ramps lose 2 and 1 of 4
  (the swap's residual, below): the background transfer's 128-cycle windows, with the
  proportional path at g_min holding a few hundredths of an LSB, set it where the fine gain a
  code is largest (the bottom rail). Shorter windows follow more and raise the jitter
  transfer's peaking.
- A first move of each kind (and the first sub-step in a new band) is compensated from an
  estimate, right to ~20 % at ss's top bands, where a sub-step is 0.9 % of f: held in the model
  by the 2^-4 boost (0.3 % of f), with little margin. A vernier of 32 sub-units there, or a band step
  measured where the walk starts, would leave more.
- The swap's residual is one register value (MON[7:4]) until learnt, and a learnt swap is
  used in the next band: the ring's measured residual is 1.8 % of a band step at band 8 and
  5.1 % at band 14. With ρ linear in the band in the model (`--vernier-per-band`) 3 of 4
  band-edge runs lost lock at tt and at ss (docs/model.md): the walk holds only where the
  residual is about the same from band to band, as the model's default (the record's mean ρ)
  has it.
- After a fault much faster than the drift followed (a 1 % slow step over 5 µs), the lock
  detector can declare lock while the ramp's residual is still in the proportional path: a few
  comparisons past 100 ps under lock (`bad_relock`: 14, 3 and 7 at tt, ss and ff on the drawn
  ring's records, from two, one and one runs; 0, 1 and 7 with the schedule before U's
  normalisation).
- A stopped prescaler freezes the code and DITH; at g_min the loop cannot hold the frozen DITH's
  one LSB, the phase reaches ~220 ps before `lock` falls (48 cycles, the run rule) and the stale
  clock flag comes at ~120 cycles (`loop_stale_psc`: the monitor window's missing count).
- Loss of lock takes 28 to 48 cycles from a step at g_min (above): a sign-only detector cannot
  tell a slip from the healthy runs of a loop at g_min in the ring's noise sooner. The length is
  set from placeholder noise; set it again (MON[13:8]) from the measured ring noise.
- At g_min the proportional range is 1/16 LSB: an instantaneous frequency step of 0.2 % while
  locked swings the phase past 100 ps before the gain rises; the loop relocks in ~2 µs (model
  `fstep` scenario), 2.8 µs for 1 %, 4 to 6 µs for 2 %. Slow drifts are followed.
- Relock is ~1.8 µs: wake 0.18, the pull-in's window at g = 1 0.25, a window of 8 cycles at 2^-1
  and one of 16 at 2^-3 (each followed by the word crossing's round trip before the next), 16
  cycles of lock detection. A window that did not hold the phase runs again at its
  gain (0.4 to 0.5 µs more); this happens where the step's halves are most unequal, at the
  lowest codes, where W − P/32 saturates at 0 and the curve's bias changes fast within the
  table's 16-code segment.
- α_p at g = 1 is 4.4 to 6.6 % of f up to code 224 on the measured rings; the PROP word's full
  scale (4095, ±128 LSB) caps it from code 192, and above code 224 it falls to about 3.9 % at
  code 239 (ff). The normalisation and bias tables hold the shape of the fine curve measured on
  the rings of this design (tt, ss, ff); a different DCR needs them set again.

## Not built
- A walk after a host preset with no search starts from the reset band step (above).
- Unit benches of `regs`, `wake`, `monitor`, `band_search` and `psc_count` on their own: they are
  exercised only through the closed-loop scenarios.
