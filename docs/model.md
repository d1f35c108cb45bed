# SECAL model

Real-number SystemVerilog models of the oscillator, divider, prescaler and detector, placed around
the real loop logic (`rtl/secal_logic.sv`), with assertions; a runner that takes the transistor
benches' records; a jitter budget. Sources in `model/`; every file has `timescale 1ns/1ps` and runs
unchanged in Verilator 5 (`--binary --timing`, the default) and Icarus 13 (`-g2012`).

```
python3 model/run.py --synthetic                       # synthetic tables, Verilator, ~25 s
python3 model/run.py --osc osc.json --det det.json --dcr dcr.json --dir build/model/tt --corner tt
python3 model/budget.py --synthetic                    # budget with placeholder ring inputs
python3 model/plot_lock.py --synthetic --n 16          # docs/img/lock_transient.png
```

## Oscillator, `model/osc.sv` (`secal_osc`)

- Band b = ones in `BAND_T`; DCR code u = 16·ones(`FINE_T`) + `FINE_B` + `DITH` + `BBUP`·P/16
  (docs/design.md).
- VR lag: u_f ← u + (u_f − u)·exp(−Δt/τ), exact for a code that is constant between changes; it is
  advanced at every code change and every CK edge. τ = `vr_tau_ns` of the record, for the fine
  part F + DITH.
- Proportional part (F2): BBUP·Σ_k PROP[k]·2^(k−4)·w_k over the twelve legs (k = 0..11, 1/16 to
  128 units) with its own lag τ_b = `vr_bbup_tau_ns` of
  the DCR record (VR's response to BBUP). The leg weights come from the DCR's measured dynamic
  step, `prop_free_ratio[k]` (the dynamic over the static step of leg k, BBUP toggling at the
  reference rate, VR free on the ring's load, as the loop uses it; `prop_ratio`, with VR held, is
  the DCR's own part): w_k = prop_free_ratio[k] / (1 − (2τ_b/T)·tanh(T/2τ_b)), T = 10 ns, the second
  factor being the mean step of the lag alone over a REF half period, so that the model's mean
  step equals the measured one. `model/run.py` writes them into the table file (a `prop` line).
  A record needs twelve ratios; a leg of the wrong sign reaches the model as measured, never
  rejected or clamped, so that a fault in the bank shows in the rows it moves.
- u reaches up to 385 (W + P/32 + DITH with P at 4095): past the table's last point (320) f is
  extrapolated linearly, which the assertion on u allows.
- f(b, u_f + u_p): the measured table (`bands[].u`, `bands[].f_mhz`), linear interpolation in u, linear
  extrapolation past the end points; times `fscale` (1; the monitor test sets 1 ± 0.01, the
  standby drift and the ramps move it).
- The vernier (design review F19; `cells/ring.spice`, BAND_V): with T(b, u) = 1/f(b, u) and v
  sub-units walked (BAND_V[j] high takes sub-unit j off),
  T(b, v, u) = T(b, u) − (T(b, u) − T(b+1, u))·ρ_b·Σ_walked w_j / (16·w_b).
  The ring has 14 band units and the vernier as a 15th (cells/ring.spice): the table's 16 rows are
  bands 0 to 14 with the vernier on and band 15 with every capacitor off (the ring's top,
  measured). Below band 14, ρ_b is the record's measured ratio of the vernier's full period
  change over the band unit's, at bands 8 and 13, linear in the band within 0.8 to 1 (the drawn
  ring at tt: 0.984 and 0.970, `vernier_ratio` 0.977: the swap leaves 1.6 to 3.0 % of a band
  step; 0.936 at ss, 1.005 at ff); band 14's walk is the vernier alone and ends on row 15:
  T(14, v, u) = T(14, u) − (T(14, u) − T(15, u))·Σ_walked w_j / Σ_all w_j, and band 15 takes no
  vernier. `model/run.py` writes ρ into the table file (a `vernier` line: ρ_0 to ρ_14, then σ_sub
  and σ_unit); without ratios, the record's mean or 1.0 with a printed note. `--vernier-mean`
  (development only) writes one ρ for bands 0 to 13. Synthetic tables carry the drawn tt ring's
  ratios (0.912 at band 8, 0.895 at 13), or for seeds > 1 ratios drawn around them from their
  own stream (the earlier tables of each seed are unchanged). w_j = 1 + N(0, σ_sub) for each sub-unit and w_b = 1 + N(0, σ_unit) for each band unit,
  seeded by the run's seed from their own stream (the noise sequences of a seed are unchanged):
  σ_sub = sw_mm_cmim/√(wc·lc) with wc = lc = 1.35 µm + sw_cap_mim_dw, read from the kit
  (`models_global.spice`: 4.7e-3; the `carea` line of `sky130_fd_pr__cap_mim_m3_1` in
  `models_capacitors.spice`; dw 0.15 µm from `parameters_cap_nom.spice`): 0.31 %; a band unit
  is 16 of the same sub-units (8 a node on both outputs of its stage): σ_unit = σ_sub/4 =
  0.078 %. The table's rows are the nominal ring, so w_b shows as the unit's mismatch against
  the vernier (the swap). A 16-band record gets a row 16 drawn from the period step of bands
  14 and 15 (times ρ), with a printed note; so does every synthetic table.
- Period T_k = 1/f + j_k + w_k: j_k white, N(0, `osc_jit_ps`); w_k = w_{k−1} + N(0, `osc_rw_fs`)
  random walk. Both zero by default; seeded (splitmix64, Box–Muller, `model/secal_rng.svh`).
- `RUN` rising: the first CK rise comes `START_NS` (0.2 ns) later at seed 1, and at a seeded
  0.5 to 1.5 × `START_NS` otherwise, so the ring's phase against REF differs between seeds.
- Edges are kept as absolute real times: the 1 ps time step rounds each edge (±0.5 ps) but never
  accumulates. This rounding is the model's jitter floor (0.29 ps rms, white).
- `RUN` low or `DCR_EN` low: CK low, no edges. A `RUN` rise less than 5τ after `DCR_EN` rose
  counts as an error (the wake order is wrong).

## Divider and prescaler, `model/divider.sv`, `model/prescaler.sv`

- ÷N: `SYNC` low holds it (FCLK low, N loaded); the N-th CK rise after `SYNC` rises gives the first
  FCLK rise, then one every N CK rises; FCLK falls ⌊N/2⌋ CK rises after each rise; N taken at each
  reload. CK→FCLK delay `TPD_NS` = 0.15 ns (constant: it only moves the lock point).
- ÷8: `RSTB` low clears; PSC rises on the 4th CK rise, then toggles every 4. Delay 0.12 ns.

## Detector, `model/detector.sv` (`secal_det`)

- Tri-state PFD: UP on REF, DN on FCLK; both high → both cleared `RST_NS` = 0.3 ns later; `RSTB`
  low clears and holds.
- Arbiter: one decision a pair of edges, `ARB_NS` = 0.1 ns after the first (lengthened to cover
  |offset| + meta/2 when these are larger). With Δt = t_DN − t_UP (FB late > 0): UP when
  Δt − `offset_ps` > `meta_ps`/2, DN when < −`meta_ps`/2, a seeded coin inside the window; an edge
  with no partner by then wins. The latch holds `BBUP` (BBDN = ¬BBUP) to the opposite decision, and
  `BBUP` drives the DCR's PROP legs directly (D ≈ 0).
- Retimer: UP and DN rises are held to the next FCLK fall; there RUP ← UP·BBUP, RDN ← DN·¬BBUP,
  SGN ← BBUP, each for one FCLK cycle.

## Harness, `model/secal_model.sv`

REF at 50 MHz on an ideal grid (k·20 ns), with optional sinusoidal phase modulation. Host port
driven by tasks (`apb_write`, `apb_read`; map of `rtl/regs.sv`: 0 control, 1 N, 9 flags). The phase
error is FCLK's rise minus the nearest REF rise at every comparison. Locked: `lock` rose and, from
that rise on, |phase error| ≤ 100 ps; a scenario goes on once this has held `hold_us` (3 µs).

Assertions (counted in `assert_errors`): thermometer `BAND_T` and `FINE_T`, no unknown code bits,
u ≤ 320, N in 10..16; the band never steps 15↔0; every DCR input (`BAND_T`, `FINE_T`, `FINE_B`,
`DITH`, `PROP`) changes only in the time step of a PSC rise; `lock` low in reset, low while `RUN`,
`DCR_EN` or `SYNC` is low, and low from 8 REF cycles after a standby request.

Scenarios (`+scenario=`): `cold` (reset, write N, lock), `relock` (then ≥ 5 µs standby, relock;
`+stby_drift_pct=D` moves the oscillator by D % in the middle of the standby: second review,
case 1), `monitor` (lock, open loop, wait until STATUS shows the monitor armed, then the
oscillator ×(1 ± 0.01), REF cycles to the frequency flag), `record` (lock, then record CK rises, or
FCLK and REF rises under phase modulation; prints `pe_rms_ps`, the detector's phase error, and
`gain_mean`, the gain word, over the record), `fstep` (locked, the oscillator steps by
`+fstep_pct` in closed loop: `fstep_relock_us`), `stop` (the ring stopped `+stop_us` after lock or
a wake: `stop_relock_us`, `stop_search_stuck`). A relock after a fault is judged to the end: the
run goes on `+judge_us` (20 µs) after the last lock rise from which the phase held, and the ramp
runs hold that long after the ramp. Debug: `+trace_ns=P` prints the loop state every P
ns; `+trace_states` prints each sequencer state change, transfer (I, g), lock rise, RUP/RDN block
and search event. Time is read through `now()` (a real copy of `$realtime`), which Verilator needs.

## Runner, `model/run.py`

| figure | how |
|---|---|
| `lock_us`, `lock_us_nN` | `relock` runs at N = 10..16, `--seeds` (8) seeds, each drift of `--drift` (0, −2, +2 %): `rst_n` rising to locked, judged to the standby request (`lock_held_us`: the last lock rise from which the phase held to the end of the cold segment, ≥ 20 µs armed); worst. Only these runs count: the other scenarios go on from a lock that held `hold_us` (3 µs), and their runs at seed 1 repeat the same cold start. `lock_judged_us_min` is the shortest time from a counted lock rise to the end of its segment |
| `relock_us`, `relock_us_nN` | same runs: 5 µs standby, request falling to locked, judged to the end of the run, which goes on at least `--relock-span-us` (30) after the wake, until the relock has held 20 µs armed and at least `--judge-us` (20) after the last lock rise (`relock_judged_us_min`): the last lock rise from which the phase held within ±100 ps to the end (`relock_first_us`, the first lock that held 3 µs, is printed beside it); worst over seeds and drifts; `relock_us_drift` the worst of the drift runs |
| `windows_max` | search windows used, read from the logic's status (register A, bits 14:12) in every run, locked or not (F12), worst over all runs; the harness also prints `search_codes`, the codes tried before PROP first acts, `search_windows_model` (windows it saw start) and `search_gap_cycles_max` (REF cycles from a window's end to the next one's start) |
| `search_flag_false`, `search_flag_runs`, `search_ran_on`, `search_err_pct_max`, `search_starts`, `search_lock_us_max` | the cold starts: the `relock` runs without drift (every N, each seed, whose own ring phases span only 0.1 to 0.3 ns) and `cold` runs at every N with the ring started at four phases against REF (`+start_ns` 0.2, 5.2, 10.2 and 15.2 ns from RUN to the first CK rise). The harness reads the code that `band_search` leaves (at `done`) in the table, and records FLAGS[4] rising before the first lock, a search not bracketed, and a window counted after one within 2 % of 8N. `search_flag_false` counts the starts whose FLAGS[4] rose though the search was bracketed and left a code within 2 % (row `search_flag_quiet`), `search_ran_on` those that counted on past a window within 2 %, `search_err_pct_max` is the worst true error of a bracketed search's code (F12) and `search_lock_us_max` the phase starts' worst lock |
| `alpha_p_pct_min`, `alpha_p_pct_max` | α_p = α·U·K_f, the proportional step at g = 1 in % of f at every lock code (each cold lock's and each relock's band and fine code): the logic's PROP word at g = 1 there (`lock_p1`, `relock_p1`, U normalised) at the legs' measured weights, Σ 2^(k−4)·w_k/2 LSB, times the table's local slope over ±8 codes; over the runs (F17, F25, F32) |
| `dcr_bbup_tau_ns`, `dcr_prop_weight_min`, `_max`, `dcr_record_missing` | the DCR record the run used (`--dcr`; `--synthetic` without it takes a synthetic one: τ_b 1.4 ns and the lag's own mean step, weights 1). A measured oscillator record without `--dcr` runs the static step and prints `dcr_record_missing = 1` |
| `monitor_flag_cycles` | `monitor` runs at the lowest and highest N, +1 % and −1 %, the move at eight phases (every 32 REF cycles) after the monitor armed: REF cycles from the move to the frequency flag (`irq` enabled for it alone), worst |
| `monitor_false_flags` | `irq` (enabled for the frequency, phase and gain flags) rising while locked, summed over every run; flags are cleared at each lock rise; the runs that flagged are listed in `figures.json` |
| `ref_spur_dbc` | 5 µs of CK rises once locked; excess phase φ_k = 2π·(t_k − fit)/T; Hann-windowed tone at 50 MHz, sideband 20·log10(\|φ\|/2); worst of N |
| `bandwidth_mhz`, `peaking_db_nN` | `--pm-ps` (5 ps) sinusoidal REF phase modulation at 0.25 to 15 MHz, ≥ `--bw-us` (10) µs recorded (60 with ring noise); \|H\| = tone of FCLK's time error over REF's; −3 dB by log interpolation; 15 when no point of the sweep falls 3 dB; worst of N |
| `rj_model_ps` | N = 16, 200 µs of CK rises; periodogram of the edge time error, 10 kHz to 25 MHz |
| `rec_judged_us_min` | the spur, bandwidth and jitter runs go on after their record until `--judge-us` (20 µs) after the lock rise at least; a run whose phase left ±100 ps by then gives no spur, bandwidth or jitter figure (0 dBc, 100 MHz, 1000 ps). The shortest time from a lock rise to the end of such a run |
| `gain_settled`, `pe_rms_ps`, `alpha_u_lsb`, `alpha_p_pct_jitter`, `loop_gain_G` | the same run: mean gain word and rms detector phase error over the record, α·U at its lock code (the PROP word at g = 1 at the legs' weights, LSB) and α_p there; G = N·g·α·U·K_T·√(2/π)/σ_e (R9), K_T the period step a code at that code |
| `ramp_lock_lost`, `ramp_pe_max_ps`, `ramp_gain_max`, `ramp_flags`, `ramp_moves`, `ramp_swaps`, `ramp_swap_missing`, `ramp_other_moves` | `ramp` runs (F9, F19): at the lowest and highest N (the smallest and the largest band step in % of f), walking up and down: cold lock, then a host code preset (in restart) in the band whose fine code for N × 50 MHz lies nearest 208 (up) or 48 (down), a pull-in lock, the monitor armed, then `fscale` ramps linearly at `--ramp-rate` (0.005 % of f a µs) by the band step there plus the codes to the walk's threshold (232 or 24), with 30 % margin (9 to 38 % of f, never past the walk's top, band 15 at code 232, or its bottom, band 0 at code 24); a preset code inside 40..216 (else the nearest N that has one and an edge to cross), and holds `--judge-us` (20 µs, `ramp_judged_us`): runs where lock fell or the phase left ±100 ps with lock up, the peak \|phase error\| with lock up, the peak gain word, runs with a monitor flag (FLAGS & 0xC7), sub-steps and swaps summed, runs with no swap, and moves that were neither (must be 0) |
| `stops_runs`, `stops_no_relock`, `stops_unreported`, `stops_stuck`, `stops_flagged`, `stops_relock_us_max`, `stops_bad_relock` | F23: the ring stopped (CK held low) for each of `--stop-us` (0.25, 0.5, 1, 1.5, 2, 3 µs) at every N, 10 REF cycles after lock has held 3 µs and 10 cycles after a wake, at `--stop-seeds` (2) seeds (168 runs): runs not locked again by the definition within `--limit-us` of the release (judged `--judge-us` after the lock rise), runs neither locked again nor flagged, runs left in the search with no window begun for 10 µs (a hang), runs that raised the stale or time-out flag, the worst relock among those that relocked, comparisons past ±100 ps under a lock that rose after the stop; the runs not locked again are listed in `figures.json` (`stops_missed`) |
| `ratio_up30_lock_us`, `ratio_dn30_lock_us`, `ratio_up30_relock_us`, `ratio_dn30_relock_us`, `ratio_unlocked`, `ratio_false_flags` | F22: `relock` runs at N = 16, `--ratio-seeds` (8) seeds, no drift, with the PROP legs' weights (the DCR record's dynamic weights) 30 % above and 30 % below what the logic assumes: cold lock and relock judged as above, worst of the seeds; runs whose cold lock missed; their monitor flags, kept out of `monitor_false_flags` since the bank is off on purpose |
| `ramp_drift_max_pct_us` | the four band-edge cases again at the rates of `--ramp-ladder` (0.0025, 0.005, 0.01, 0.02, 0.04 % of f a µs): the fastest rate up to which every case at every rate kept lock with no flag; the ladder's runs start as a fault (`+ramp_fault`), so their losses are not a locked run's |

Seeds: with `--synthetic`, seed 1 is the nominal table and every other seed draws its own table
around the measured ring, never narrower (F13; `synthetic_table(seed)`): the relative gain per code
a/(1 + u/c)², f = f(b, 0)·exp(a·c·u/(c + u)), the form the measured tables follow (tt: a 0.214 %,
c 154; 0.21 % of f a code at u = 0, 0.064 % at 128, 0.031 % at 247); seed 1 is that tt shape with
the tt band ends (310 and 1231 MHz) and τ 1.39 ns; other seeds draw a 0.17 to 0.27 % and c 110 to
200 (gain ratios 5:1 to 10:1 over the fine range, the measured 6.9:1 inside), each band's a within
±8 % (measured ±7 %), band periods t0 + (t15 − t0)·x + bow·(t0 − t15)·x(1 − x) with bow −0.15 to
+0.02 (tt −0.08), f(0, 0) 265 to 455 MHz, f(15, 255) 880 to 1400 MHz, ±0.5 % a band, τ 1 to 2 ns.
The earlier tables (0.078 to 0.1 % a code, nearly straight) relocked in 1.8 µs where the measured
ones took up to 7.6 µs. With a measured record every seed runs the same table. Every
seed also moves the ring's start (above) and the arbiter's tie-breaks.

Every run carries the oscillator noise, `--jit-ps` and `--rw-fs` (or the record's `jit_ps`, `rw_fs`;
zero when neither is given); `model/budget.py` prints the values equivalent to the ring's phase
noise (`model_jit_ps`, `model_rw_fs`). `--wr AHHHH` makes one register write after N in every run
(e.g. `--wr 30944`: ALGC γ1 = γ2 = 2^-4, g_min 2^-9, wake gain 1). `--sim icarus` runs the same
sources in Icarus (slower); the two simulators order same-time events differently, so their
figures agree as two seeds do, not bit for bit. The default set (278 runs) takes ~25 s with two
processes in Verilator; the ramps (20 runs of 0.2 to 15 ms simulated) add about two minutes.

A run that does not lock prints ten times its limit (400 µs). Exit 1 when a simulation fails to build
or run, 2 when an assertion fired. At most 2 simulations at once (`--jobs`). Per-frequency jitter
transfer goes to `figures.json` in the run folder.

## Phase step from a given state, `model/step.py`

The model's side of `model_agreement` starts the model at a snapshot of the settling run and
applies the same 200 ps reference phase step. The harness is compiled with `+define+SECAL_STEP`,
which replaces its reference and its scenarios with `model/step.svh`; the ordinary build is
unchanged. The step mode runs in Icarus only.

The settling run's folder holds `steps.json` and `settling_state.vcd` (one `$dumpon` section a
snapshot of `secal_logic`). For each step `run_steps` writes the snapshot's registers as
assignments under `dut` (`benches/rtl_state.py`, one `case` item a step in one preset file, so one
build serves every step) and starts the model as follows. Model time 1 ns is the snapshot's
`t_ns`, and nothing moves before it.

| part | placed from |
|---|---|
| logic | every register of the snapshot, at 0.25 ns; `rst_n` rises at 0.3 ns, with no reset |
| REF | the last REF rise before `t_ns`, then every 20 ns; from `step_cycle` on, `step_ps` late |
| CK and divider | the next FCLK rise: the CK rise that makes it comes 0.15 ns (the model divider's delay) earlier, the rises before it one CK period apart, the period being the FCLK interval around `t_ns` over N; the divider's count follows, and FCLK is high when fewer than N/2 CK rises have passed since the last FCLK rise |
| prescaler | the next PSC rise where the file has `psc_ns`, else count 0 |
| detector | replayed from the REF and FCLK rises before `t_ns` with the model's rules (PFD reset 0.3 ns, decision 0.1 ns after the first edge, strobe on each FCLK fall ⌊N/2⌋ CK periods after the rise); an exact tie takes the file's `bbup` where given |
| VR lag | the code's settled value, fine and proportional part (the file's `vr` is not used, since the model has no VR in volts) |

The detector model has no offset, as in bench loop's model run. The phase error at every REF cycle
is FCLK's rise minus the nearest REF rise, numbered as the settling run numbers them: REF rise k
lies at φ + k·20 ns, the run's first rise within its first reference period. Cycles of the record
before the snapshot are the settling run's own, since the model continues that run from there.

`make_steps` writes a step file of the same form from the model (a cold start at N = 16 held 5 µs,
the locked sign pattern's period over 512 cycles, then one state for each REF cycle of it, or eight
spread over 256 cycles when it has no period up to 256, each snapshot 20 REF cycles before its
step, 15 ns after a REF rise). It also carries the model's own oscillator phase, VR lag and
arbiter random stream (`model_state`), which `--exact` uses. The noise-free locked sign pattern
has no period up to 1138 cycles at tt (runs of three to five), so the states are spread.

Restarted from its own snapshots (`python3 model/step.py validate --osc osc_loop.json --dcr
dcr_loop.json --dir D`), with the corner's `osc_loop.json` and `dcr_loop.json` of CI's last
sign-off run, the model repeats its own phase errors as follows. The lock snapshot runs 1000 cycles
with no step, and the eight step snapshots run with the step to 1500 cycles after it.

| corner | start | no step, 1000 cycles | with the step: before it | with the step: times |
|---|---|---|---|---|
| tt | step file's fields | within 36 ps | within 2 ps | t50 0.85 %, t10 6.8 % apart |
| tt | with `model_state` | equal for 549 cycles, then within 2 ps | equal | 7 states equal to the end, one for 93 cycles; 0.00 % |
| ss | step file's fields | within 29 ps | within 3 ps (one state 15 ps) | t50 1.7 %, t10 4.6 % |
| ss | with `model_state` | equal for 950 cycles, then within 2 ps | equal | equal for 326 to 1516 cycles, then within 1 ps; 0.00 % |
| ff | step file's fields | within 63 ps | within 2 ps | t50 1.3 %, t10 2.5 % |
| ff | with `model_state` | equal for 261 cycles, then within 10 ps | equal | equal for 308 to 1516 cycles, then within 10 ps; 0.00 % |

With its own state the restart is exact: the logic, the divider, the prescaler and the detector are
placed correctly. From the step file's fields alone, the next CK rise is placed within about 0.5 ps
(1.8 ps where the dither had just moved VR), which the 1 ps time step turns into 1 to 2 ps at the
first comparisons. Note that such differences move the settle time by several percent: after the
ALGC has raised the gain, the loop rings at ±60 to ±130 ps for about 50 cycles and its averaged
phase then wanders near the 10 % band, so that t10 ranges from 720 to 1350 ns over the eight
states at tt. A settling run that also writes its CK rises around each snapshot (`ck_ns`, four
before and four after) has the next CK rise placed from them.

![The model at tt, each of eight steps, against itself restarted from the step file's fields](img/step_validation_tt.png)

The figure was made by `python3 model/step.py validate --osc osc_loop.json --dcr dcr_loop.json
--dir D` and then `python3 benches/step_response.py D --osc osc_loop.json --dcr dcr_loop.json
--png docs/img/step_validation_tt.png --labels "model run,restarted from its snapshots"`, with
tt's records of CI's last sign-off run. Lines mark each side's mean t50 and t10.

### The comparison, `benches/step_response.py`

For each state the baseline is the mean phase error over the cycles before the step, and the
remaining error is r = (baseline − pe)/200 ps, 1 just after the step. The limit cycle is averaged
out by a centred moving average of r over one limit-cycle period (the file's `sign_period` up to 8,
else the number of states, at most 8; the 2 × L average for even L). Between REF cycles r is
interpolated linearly. t50 is its first fall through 0.5 after its peak, and t10 the time after
which |r| stays within 0.1 to the end of the record, which must go on at least 32 cycles beyond
it. Each side's times are averaged over the states, and `step_mismatch_pct` is the larger of the
two relative differences of those means, model against the settling run. `model_agreement(run_dir,
osc, dcr)` is the driver for bench loop: it runs the model from every step's snapshot (two
at once) and returns the times of each state and the figure. Its tests are in
`tests/test_step_response.py` (`python3 -m unittest tests/test_step_response.py`).

## Ramps across a band edge: the vernier walk (F9, F18, F19)

### The drawn ring (14 band units and the vernier as the 15th)

`signoff sim signoff/secal.toml blocks --corner C` by hand at tt, ss and ff on e3faf67 (the ring
with 1.35 um MIM sub-units, extracted from `layout/ring.py`), then `python3 model/run.py` on each
run's records with the logic and model as committed (ρ of each band as measured, MON[7:4] = 3):

| corner | vernier_ratio (band 8 / 13) | runs | lock lost | peak \|pe\| ps | peak gain | flags | sub-steps and swaps | fastest drift %/µs |
|---|---|---|---|---|---|---|---|---|
| tt | 0.977 (0.984 / 0.970) | 4 at 0.005 %/µs | 0 | 84 | 0.09 | 0 | 110, 6 of them swaps | 0.01 |
| ss | 0.936 (0.948 / 0.925) | 4 at 0.005 %/µs | 3 | 2407 | 1 | 3 | 71, 5 swaps | below 0.0025 |
| ff | 1.005 (1.018 / 0.993) | 4 at 0.005 %/µs | 3 | 9924 | 1 | 2 | 81, 5 swaps | below 0.0025 |

The losses come at the first swap, whose compensation is MON[7:4]'s tt residual (2.3 % of a band
step) where the ring leaves 7.5 % at ss and 1.8 % at ff. With MON[7:4] = 12, the residual of the
ring whose band switches went to VDD, the tt and ff ramps lost lock in all four runs. The misses
stand in `signoff/pending` (`band_substeps`). The rest of this section is the first
round, on the schematic ring of 15 band units with the vernier above them (17-row records).

`python3 model/run.py --osc build/osc/C.json --corner C` (the blocks bench's model suite, which now
includes `ramp`), no DCR record (`dcr_record_missing = 1`: the static PROP step), no ring noise,
measured 17-row records of this branch's ring (`build/osc/tt.json` copied from the main session's
`osc_v/tt.json`; ss and ff measured here with `python3 benches/measure/osc.py --corner C --jobs 1
--out build/osc/C.json`, ss resumed from its run folder after the first run was stopped before
its vernier points):

| corner | runs | lock lost | peak \|pe\| ps | peak gain | flags | sub-steps | swaps | fastest drift %/µs | per run (N, way, preset band: sub-steps + swaps, peak \|pe\|) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 at 0.005 %/µs | 0 | 65 | 0.25 | 0 | 103 | 6 | 0.005 | n10_dn b8: 24+2, 64 ps; n10_up b7: 25+1, 65 ps; n16_dn b13: 23+2, 47 ps; n16_up b13: 31+1, 61 ps |
| ss | 4 at 0.005 %/µs | 0 | 79 | 0.25 | 0 | 102 | 7 | 0.01 | n10_dn b12: 23+2, 79 ps; n10_up b12: 32+2, 69 ps; n13_up b14: 29+1, 76 ps; n16_dn b15: 18+2, 56 ps |
| ff | 4 at 0.005 %/µs | 0 | 67 | 0.25 | 0 | 103 | 6 | 0.01 | n10_dn b2: 22+2, 67 ps; n10_up b0: 26+1, 57 ps; n16_dn b9: 25+2, 47 ps; n16_up b9: 30+1, 59 ps |

Run folders `build/model/C_fin` (`figures.json` holds every run). Walking up at ss the highest N
with an edge to cross is 13 (at N = 14 to 16 the lock code is in band 15 or at the top of band
14, whose preset the pull-in moves). The peak gain 0.25 is the boost of a first sub-step near the
top rail (below). The fastest drift, the first rate of the ladder (0.0025, 0.005, 0.01, 0.02, 0.04
%/µs) at which a band-edge case failed, came from the bottom rail at the lowest N walking down,
where the fine gain a code is largest: tt `rampx_n10_dn_r0.01` (phase 133 ps with lock up; every
case held at 0.005); ss `rampx_n10_dn_r0.02` (111 ps) and `rampx_n10_up_r0.02`, `rampx_n13_up_r0.02`
(the gain flag); ff `rampx_n10_dn_r0.02` (309 ps), `rampx_n10_up_r0.02` (gain flag). The limit is the
background transfer's window (128 cycles): at g_min the proportional path holds 1/16 LSB, 0.011 %
of f where a code is 0.17 %; a faster drift raises the gain, whose geometric rise then swings
the phase where the fine gain is large. 64-cycle windows followed 0.01 %/µs at tt but raised the
jitter transfer's peaking to 0.64 dB (tt) and 0.96 dB (ss), 32-cycle ones to 1.5 dB.

The figure `docs/img/ramp_walk_tt.png` (`python3 model/plot_ramp.py --osc build/osc/tt.json --n 16
--up --out docs/img/ramp_walk_tt.png`; the plot's rate is 0.01 %/µs, which this case follows)
shows tt N = 16 walking up: the band code b + v/16 climbing one sub-step at a time from 13 to
14 + 15/16 with the swap at 14, I held between 215 and 232 by the compensations, the largest
\|phase error\| a microsecond within 57 ps, and the gain's boost at each move.

With the swap's residual varying by band (`--vernier-per-band`, the same logic): tt 3 of 4
band-edge runs lost lock (peak 116 ps), ss 3 of 4 (474 ps) (`build/model/tt_vpb`, `ss_vpb`).
The first swap's estimate (one MON[7:4] for every band) and a swap learnt one band below are
then off by up to 1.6 % of a band step, 0.2 % of f at the top bands; at 2^-3 the loop does not
hold that. Loading 2^-2 for every swap held tt (4 of 4, 95 ps) but lost one at ss (120 ps), and
with the mean ρ it lost one at ff (117 ps) where 2^-3 held all: not kept. The residual of the
swap is the ring's (a band unit's transmission gate and plate metal are not sixteen sub-units'); a swap
that leaves under ~0.5 % of a band step at every band, or a residual measured at more bands
than 8 and 14, is what the walk needs (a finding for the ring).

Against the logic before this work (the same command on the parent commit's model and logic,
`build/base/model/run.py`, the same records cut to 16 rows), every figure of the suite:

| figure | tt before → now | ss before → now | ff before → now |
|---|---|---|---|
| lock_us | 9.138 → 9.138 | 13.5 → 13.68 | 9.438 → 9.438 |
| relock_us | 2.518 → 2.438 | 400 (no relock at N = 16) → 16.64 | 3.738 → 5.298 |
| windows_max, monitor_flag_cycles, monitor_false_flags, lock_false_losses, flags_missed, loss_missed, armed_us_min, assert_errors | unchanged (4, 286, 0, 0, 0, 0, 20, 0) | unchanged (5, 256, 0, 0, 0, 0, 20, 0) | unchanged (4, 286, 0, 0, 0, 0, 20, 0) |
| stop_relock_us_max | 7.838 → 7.838 | 12.88 → 13.16 | 11.08 → 11.08 |
| ref_spur_dbc | −79.93 → −81.46 | −68.92 → −69.26 | −74.87 → −76.31 |
| bandwidth_mhz (peaking max dB) | 2.364 (0.35) → 2.327 (0.22) | 2.235 (0.49) → 3.301 (0.68) | 3.04 (0.31) → 3.113 (0.23) |
| rj_model_ps | 1.897 → 1.889 | 0.959 → 0.967 | 1.148 → 1.151 |
| loop_gain_G | 0.335 → 0.333 | 0.384 → 0.349 | 0.579 → 0.575 |
| gain_peak_healthy | 0.0092 → 0.0257 | 0.0305 → 0.0257 | 0.0257 → 0.0295 |
| bad_relock | 0 → 3 | 0 → 0 | 0 → 0 |
| slow_slip_locked_max | 34 → 35 | 32 → 41 | 34 → 34 |
| runs | 320 → 340 | 320 → 340 | 320 → 340 |

Worse: `bad_relock` at tt (3 comparisons past 100 ps under a lock that rose after the slow step
of +1 % over 5 µs at N = 10, `slow_n10_+1_r5`: a fault 40 times faster than the drift the loop
follows; the lock detector declares lock while the ramp's residual is still in the proportional
path; the same run over 12 seeds and N = 10, 16 at ±1 and 0.3 %: 5 such comparisons before, 18
now), the ff relock (one run, N = 10 seed 2 with +2 % drift: the transfer schedule's windows at
2^-4 rang for 3 µs; every other ff relock within 3.8 µs; the background windows change the
retained I in its last digits, and the relock of that seed lands elsewhere) and the ss lock (N =
16, 13.5 → 13.68 µs; both over the 12 µs row: at ss 800 MHz lies at the top of band 15's fine
range, u ≈ 230, outside the search's bracket). Better: the ss relock at N = 16 (none before).
The healthy gain peak rises where the background windows move I in lock (0.026, far under the
flag's 2^-2).

## Figures, this branch (logic after F12, F15, F17's search aim)

Measured tables at tt, ss and ff: `docs/logic.md`, Figures. Synthetic tables drawn around the
measured ring, `python3 model/run.py --synthetic --scenarios lock,spur,bw --seeds 8`
(`build/model/syn_fin`, 245 runs): lock 11.90 µs, relock 2.44 µs (every run locks and relocks),
windows ≤ 5, α_p at lock 2.8 to 4.7 %, bandwidth 3.11 MHz (peaking ≤ 0.6 dB), ref_spur −80.0 dBc.
The rows below are the earlier logic on the earlier, narrower tables.

How much the figures depend on the table's last digits (seen in the work on the blocks
bench's time, tt): the oscillator sweep run in one ngspice session a band moved every point by at
most 2.6e-5 of f, within the crossing interpolation's resolution, and the model's figures on that
table moved far more than the table: ref_spur −60.28 → −74.62 dBc, bad_relock 1 → 4, relock
2.438 → 2.298 µs, the model's jitter 3.18 → 2.83 ps. The noise-free runs land on different
limit cycles; ref_spur, bad_relock and peaking are single-run figures that carry this spread
(not yet measured over tables perturbed on purpose), so a margin of a few dB or one run is within it.

### Stopped ring and PROP ratio (F22, F23)

`python3 model/run.py --osc C/osc.json --dcr C/dcr.json --det C/det.json --corner C --jobs 2` on
the records of the sign-off run on 5b29e44, each corner alone (524 runs, 1.2 to 2.1 minutes and
135 to 228 CPU seconds a corner over two runs, against 1.5 to 2.3 minutes and 170 to 244 CPU
seconds for the 340 runs before). The stops sweep (168 runs a corner) found the search hung with
no window begun in 6, 12 and 10 runs at tt, ss and ff on the logic before the fix (same sweep,
`--scenarios stops --rtl` of that logic; 4 model assertions at ss), and none after it. The
figures below are every corner's; rows not named here are unchanged by these scenarios.

| figure | tt | ss | ff |
|---|---|---|---|
| stops_no_relock, stops_unreported, stops_stuck | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| stops_relock_us_max | 13.54 | 14.88 | 13.12 |
| stops_flagged (of 168) | 167 | 167 | 167 |
| lock_judged_us_min, relock_judged_us_min | 25.56, 28.18 | 25.82, 27.56 | 25.18, 28.18 |
| ratio_up30_unlocked (of 8) | 5 | 1 | 6 |
| ratio_dn30_unlocked (of 8) | 8 | 8 | 8 |

The ratio cases miss at every corner. With the bank 30 % weaker the transfers move 1/0.7 of the
mean correction into I, and in TRACK the 16-cycle windows and the ALGC feed each other (ss, seed
2: I swinging between 27 and 37 codes, the gain up to 2^-1, the phase to ±800 ps, no lock after
the wake). With the bank 30 % stronger the cold lock rises at 2^-5, the next transfer window moves
I by 0.75 to 1.5 LSB, the ALGC rises to about 2^-3.5, and the period-4 limit cycle there reaches
±105 ps for about 0.3 µs (tt, seed 1). A window that moves half its mean below 2^-4 was tried
and not kept: the misses fell from 13, 9 and 14 to 6, 5 and 9 (tt, ss, ff), relock at ss from no
relock in one run to 2.48 µs, and the ramps lost lock in 0, 2 and 0 runs instead of 1, 3 and 1,
but the slow steps held lock with the phase past ±100 ps for up to 53 comparisons instead of 37
(tt) and 51 instead of 34 (ss), and one ss ramp raised a flag.

With the table written as a monotone cubic between its measured codes (below, `dense_curve` in
`model/run.py`), the same suite in CI's sign-off run gives stops_no_relock and stops_unreported
2 / 0 / 0 (tt / ss / ff; at tt N = 10 after a wake, 0.25 µs, seeds 1 and 2: the lock rises after a
transfer with the gain near 2^-3, then a period-4 limit cycle near 2^-2.5 takes the phase to 203 ps
inside the monitor's first window, with no flag), stops_stuck 0, ratio_up30_unlocked 5 / 2 / 4 and
ratio_dn30_unlocked 8 / 8 / 8.

A second remedy estimated the bank's weight in the logic, from the change of the static word over
the change of the mean delivered charge between pairs of transfer windows (a restoring divider, one
bit a cycle over seven cycles, no combinational divider), and used it in each transfer and in the
word's offset for half the PROP weight, acting only beyond ±12/64 and only from a search's end to
the end of the first descent. On the linear table it left 2, 5 and 5 of 16 cold locks missing at
tt, ss and ff with no other figure moved, but it added 7,300 cells (32,361 against 25,022 after
Yosys), which design review F24 forbids, so it was not kept. Where a run still missed, the first
estimate came only after the lock rise (0.5 to 0.84 read for a bank at 0.7).

### The table between its measured codes

`model/run.py` writes each band's measured points with a monotone cubic (Fritsch and Carlson)
between them, every 4 codes below code 64 and every 8 above, and the model interpolates linearly
between those. A line between points 32 codes apart read the fine curve up to 0.19 % low at code 8
against the point measured there (bands 0, 8 and 15 at every corner); the cubic reads 0.03 to
0.04 % low there and within 0.007 % at codes 136 and 247. Started from the settling run's state,
the model on the linear table ran its ring 0.26 to 0.42 % off the transistor ring's 800 MHz code.
With the cubic, the rows moved (CI's blocks against the earlier table, tt / ss / ff): lock 9.42 /
11.26 / 11.16 to 11.00 / 11.28 / 7.90 µs, bandwidth 1.97 / 2.13 / 1.86 to 2.39 / 1.73 / 2.35 MHz,
jitter at ss 8.24 to 7.14 ps, ramps lost 1 / 3 / 1 to 1 / 2 / 0, bad relocks 9 / 31 / 6 to
14 / 11 / 1.

## Figures, earlier synthetic tables (the logic before F12, F15, F17)

| command | lock_us | relock_us | bandwidth_mhz (peaking) | monitor | rj_model_ps | G |
|---|---|---|---|---|---|---|
| `python3 model/run.py --synthetic --dir build/closure/full3` | 8.04 (7.68–8.04 by N) | 1.80 (1.72–1.80) | 2.38 (≤ 0.4 dB) | 255, 0 false | 1.37 | 0.45 (g = g_min, σ_e 1.7 ps) |
| same, `--jit-ps 0.786 --rw-fs 0.873 --bw-us 60` (budget's placeholder ring; `build/closure/noise2`) | 8.08 | 1.80 | 1.62 (peaking read 0 to 3.2 dB: 5 ps of modulation against 8.7 ps of phase noise, a noisy estimate) | 256, 0 false | 8.35 | 0.47 (g ≈ 2^-6.5, σ_e 8.7 ps) |
| `--seeds 8 --drift=0,-2,-1,-0.5,0.5,1,2 --scenarios lock` | 8.04 | 1.80 | | | | |
| record of table variant 5, detector offset 25 ps, window 6 ps (`build/closure/rec`) | 7.98 | 1.82 | 1.87 | 286, 0 false | 2.41 | 0.30 |

`docs/img/lock_transient.png` (`python3 model/plot_lock.py --synthetic --n 16 --drift 2`): phase
error, ALGC gain and I through a cold lock at N = 16 and a relock after 5 µs of standby with a
+2 % drift, the sequencer's states marked.

Before this work (same command, one seed, Icarus): lock 14.1 µs, relock 3.6–11 µs, bandwidth
> 15 MHz, monitor 398 cycles (counted with the wait for arming), settled gain ~2^-5.

## Budget, `model/budget.py`

σ² = σ_ring² + σ_LC² + σ_ΔΣ² + σ_DCR² + σ_ref,det², each 10 kHz to 25 MHz at 800 MHz:

- ring: L(f) = L1·(f1/f)²·(1 + f_c/f), high-passed |1−H|² = f²/(f² + f_bw²),
  σ = √(2∫L|1−H|² df)/(2π f0); L1 from the ring's `.noise` and ISF,
  L1 = M·Γ_rms²·S_i/(2 q_max² (2π f1)²), or given;
- limit cycle: σ_LC = (1+D)/√3 · N·g·α·U·K_T; with U normalised, N·α·U·K_T is α_p·N/f0 with the
  model's α_p at its own 800 MHz lock code (`alpha_p_pct_jitter`), so the noise record's point
  and the model's code need not be the same;
- ΔΣ: 8·K_T/√12 (one LSB for at most one PSC period of 8 CK cycles);
- DCR and PROP legs: VR noise S_v times K_VR² as white FM, high-passed as the ring;
- reference, refbuf, detector: RSS, passed at unit gain in band.

Inputs without a bench figure yet take placeholder defaults, counted in `placeholders` and named.
