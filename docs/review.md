# SECAL review table

Each finding of the design review of the plan (R1 to R12) and each case of the second review of
the plan, with the test or run that covers it, its result, and for what is not built yet
its entry in `signoff/pending`. "Stand-in" is the behavioural loop of `tests/rtl/tb_loop.sv`; "model" is the
real-number model of `model/` around the real RTL; "transistor loop" is the whole transistor cold start (`make loop-cold`); "settling run" and "transistor run" are the two runs of bench `loop`.

## First review (R1 to R12)

| finding | test or run | result | state |
|---|---|---|---|
| R1 integral tail: after capture the filter moves the mean proportional correction into I (transfer), α, β unchanged | model cold start, N = 10..16, 8 seeds (row `lock`, bench `blocks`, every corner); the patch `tests/faults/r1_no_transfer.patch` (removes the transfers), run by hand and no longer in the sign-off (`tests/faults/r1_no_transfer.md`) | lock_us 11.06 / 11.32 / 11.28 µs (tt / ss / ff, CI's sign-off run on 9737709). With the patch (model by hand at tt, N = 10 and 16): lock 36.6 µs at N = 10 on one seed, no relock with ±2 % drift within 40 µs in most runs | built, met |
| R2 latency and ALGC limit cycle: direct proportional path (BBUP switches the DCR's PROP legs, each at its own gate since F1), γ1, γ2, g_min set in the model | blocks prints `gain_settled`, `loop_gain_G`, the limit-cycle term (`model/budget.py`) and `rj_model_ps` at every corner; fault `r2_clocked_prop` (tests/faults/r2_clocked_prop.patch moves the proportional term back into the clocked path; signoff reruns row `jitter_model` at ss) | gain settles at 0.0039 / 0.011 / 0.0035 with the measured noise (g_min 0.00195); limit cycle 2.6 ps at ss (budget 1 ps), G 0.70 at ss (R9: 0.4); rj_model 3.94 ps at ss. With the patch (model by hand at ss): never locks, rj_model_ps printed 1000 | built; the rows are met; γ1, γ2, g_min with the measured noise are open (`limit_cycle_budget`) |
| R3 retimed pulses carry the arbiter's sign; strobe on FCLK's falling edge | `benches/retimer.sp` run inside `benches/measure/det.py` (bench `blocks`, every corner): 150 ps pulses 1 ps apart, both orders; `benches/detector.sp` drives FCLK from its own FB | r3_ok = 1 at tt, ss and ff (`python3 benches/measure/det.py --corner C`) | built |
| R4 one crossing of W, PROP and band into PSC; every DCR input changes on one PSC edge | assertion in every model run (`assert_errors`) and in the stand-in loop tests (`tests/run_logic.py`); `dco_code` unit test | assert_errors = 0 in every blocks model run at tt, ss, ff; 25 of 25 logic tests pass. The integrator held at k + 0.95 and k + 0.05: not run | built; the k + 0.95 / k + 0.05 run is open (`r4_fraction_run`) |
| R5 search in ≤ 5 windows: false position on the period, start from the reset band and the end it points to | model prints `search_windows` for every run and `windows_max` over all runs at every N and corner (F12) | windows_max 5 / 5 / 5 (CI on 9737709) | built |
| R6 range after extraction and no band wrap | `benches/measure/osc.py` prints `f_high_mhz` and `f_low_mhz` (bench `blocks`, on the ring extracted from `layout/ring.py`), and `drawn_factor_top/bottom` against the bare schematic; stand-in tests `loop_rail_band15`, `loop_rail_band0`; model runs with the table scaled to park at each end | the drawn ring, extracted (bench blocks by hand on e3faf67): band 15 at u = 255 runs 956.8 MHz at ss (≥ 880), band 0 at u = 0 431.4 MHz at ff (≤ 455); rail tests pass, no wrap | built on the drawn ring |
| R7 capacitive bands, DCR for fine tuning only | `osc.py` prints the LSB and span of every band (tuning curves `docs/img/tuning_{tt,ss,ff}.png`) | span 17.8 / 18.4 / 16.2 % (budget ≥ 20 %), largest LSB 0.22 % at code 0 (budget ≤ 0.1 %) at tt / ss / ff: the triode legs compress 7:1 over the code | open: listed in signoff/pending (`dcr_fine_lsb_span`) |
| R8 restart and standby order: DCR_EN and RUN apart, RUN clamp, `wake` owns the order | `osc.py` start test from every node and VR at 0 V (bench `blocks`, every corner); model assertions (RUN after DCR_EN, lock low in standby); stand-in tests `loop_relock_*` | start_ok = 1 at tt, ss and ff; assertions clean; relock tests pass | built |
| R9 bandwidth with latency | model bandwidth sweep with peaking at every N (bench `blocks`, every corner) | bandwidth 3.42 / 3.16 / 3.07 MHz worst of N (row met); with the measured ring noise G = 0.45 / 0.70 / 0.49 against 0.4 | row met; G over its budget is open (`limit_cycle_budget`) |
| R10 honest phase-step comparison | bench `loop`, row `model_agreement`: the model from each step's snapshot of the settling run (`model/step.py`, `benches/step_response.py`) | step_mismatch_pct 7.50 / 12.6 / 44.1 at tt / ss / ff (CI on 3ea76cd; at ff the model answers slower, its gain word settling at 42 against the settling run's 32) | built; open at ff in signoff/pending |
| R11 N[4:0], N static, written only in restart | model and transistor loop cold start at N = 16; stand-in test `loop_nwrite_16_to_10` (a write of N while locked restarts and relocks) | model lock at N = 16 in blocks at every corner (lock_us_n16 within the row's 9.60 / 9.50 / 8.00 µs worst); the transistor loop at N = 16 locked in 9.48 / 7.88 / 3.90 µs (tt / ss / ff) with the first landing's logic and DCR, and has not been run to lock with the later logic (see F4); the write of N test passes | built |
| R12 monitor armed one window after lock, disarmed by standby, restart and N | model: `monitor_false_flags` over every locked run, each held ≥ 20 µs armed (cold, relock with drift, the dither near 0 and 1; F11), `monitor_flag_cycles` at ±1 % with the filter held | 0 false flags, `armed_us_min` = 20, flag after 256 / 254 / 287 REF cycles worst (CI on 9737709) | built |

## Second review of the plan (cases 1 to 4)

The cases were found by reading the plan; each held for the plan as written.

| case | what held | test or run | result | state |
|---|---|---|---|---|
| 1 relock after drift in standby | wake had no transfer of the mean proportional correction, so a ring that drifted 0.5 % relocked only through β (τ ≈ 20 µs) | model relock with −2 % and +2 % drift in standby (`relock_us_drift`, bench `blocks`); stand-in `loop_drift_relock_n16` | built: after wake the integrator ramps while the sign holds, then transfer windows; every N relocks at every corner, in 1.88 / 3.92 / 1.88 µs worst (CI on 9737709) | still open: listed in signoff/pending (`secal:spec:relock`, three attempts) |
| 2 stopped oscillator keeps lock high | nothing in REF noticed a count that never came or a stopped FCLK, and the standby acknowledge could hang | stand-in tests `loop_stale_psc`, `loop_stale_fclk`, `loop_stby_ack_timeout` | lock falls and the frequency flag rises with PSC or FCLK stopped; the acknowledge times out with its flag | built |
| 3 wake on codes that were never valid | a standby during the search woke into pull-in on a band several steps off | stand-in test `loop_codes_invalid_wake` (standby during the search: the search runs on wake) | passes | built |
| 4 drift in service forces a band move that breaks lock | a rail move switched a whole band with an offset whose error is ~10 % of a band | model scenario `ramp` and its rate ladder (bench blocks); logic tests `loop_walk_up_n16`, `loop_walk_down_n10` | the vernier walk holds every band-edge ramp at tt (0.005 %/µs, 71 ps) and the logic tests (pass); at ss 3 of 4 and at ff 1 of 4 ramps lost lock on the extracted ring | built; open at ss and ff (`band_substeps`) |

## Review of the first landing and of the revised plan (F1 to F20)

"Blocks" is the sign-off bench `blocks` (`signoff sim signoff/secal.toml blocks --corner C`, the
model on the corner's own measured tables); "by hand" names its command. The rest of F13 comes
with the model against the transistors.

| finding | test or run | result | state |
|---|---|---|---|
| F1 the proportional path pushed the wrong way | `cells/dcr.spice`: each PROP leg gated at its own gate by NAND(PROP[k], BBUP), no BBUP header or shared node; `benches/measure/dcr.py` (in blocks, every corner): BBUP toggling every REF half period at each PROP weight alone, VR held, charge against the static step | worst ratio 0.936 / 0.909 / 0.952 (tt / ss / ff), right sign at every weight (by hand, `python3 benches/measure/dcr.py --corner C`; blocks prints `dcr_dyn_ratio_min`) | built, met |
| F2 the model never saw the proportional path's dynamics | the same bench with VR free on the ring: VR's response to BBUP (`vr_bbup_tau_ns` 1.24 / 1.59 / 1.01 ns) and the step the ring sees per weight (`prop_free_ratio`, 0.77 / 0.70 / 0.83 for k ≥ 4); `model/run.py --dcr` gives each leg that measured mean step | blocks passes the record to the model at every corner (`dcr_record_missing = 0`) | built |
| F3 the loop bench judged lock over 1.5 µs and compared nothing | `benches/loop.sp` with `benches/secal.py loop`: on 5.2 µs after the lock pin rises; prints the settled gain word, the rms and peak phase error after lock and the model's beside them (the model on a table the bench measures itself); progress lines every 5 minutes | the model side at tt: lock 9.26 µs, gain at g_min, 3.28 ps rms, 26 ps peak; the transistor side by hand: a warm start (`--preset 12,75`) raised the lock pin at 2.64 µs and its phase then left ±100 ps (−144 ps) while the gain descended, which the 1.5 µs window of the first landing would have judged locked (docs/failures.md); the cold start by hand (14.4 µs, 3 h 57 min): lock pin at 9.20 µs, excursions to −165 ps until 12.82 µs, then 1.58 µs within 82 ps (`docs/img/loop_cold_tt.png`) | built; a real miss found by hand (lock by the definition at 12.80 µs) |
| F4 the whole transistor loop is too slow for CI | `rusage` probes of 0.4 to 0.6 µs (`docs/design.md`, the loop deck's table), three rounds: 25 ps largest step, bridge delays 20 ps, bypass, the DCR's header; then trtol, a 40 ps step, reltol 5e-3, gear, bypass off, each block added twice, the DCR's code inverters removed | about 180 000 Newton iterations a simulated µs under any step control; 70 % of an iteration is the BSIM4 load spread over every block; all removals together −27 %: at least 49 minutes a corner on an idle core, 2 to 3 hours under load | out of reach on this machine with one thread a ngspice run: `loop_bench_time` (change asked for), rows `loop_lock`, `power` in signoff/pending |
| F6 the detector bench searched from zero only | `benches/detector.sp`: two searches from ±50 ps in one transient, each test after a preset cycle on its own side, the larger end reported; `det.py` runs it on an arbiter copy that holds over a ±84 ps dead zone | held copy: 83.6 ps (fails, as it must; the old bench read 76.2 and passed); real detector, 8 samples: 2.66 / 4.22 / 2.03 ps; 30 samples at ss: 6.09 ps (by hand, `signoff sim … detector --samples N`) | built, met |
| F7 `lock` stayed up ~0.9 µs through slips | `lock_detect`: loss on a run of equal signs with the gain latched at the run's first sign (44, shortened at higher gain), or the gain above 2^-2 for 8 cycles; sticky lock-lost flag; model frequency steps of 0.3, 1 and 3 % at N = 10 and 16 | lock falls 47 to 48 cycles after the step, none missed (blocks `loss_cycles_max`, `loss_missed`, CI on 9737709) | built; the latency is not "a few cycles": open (`loss_latency` in signoff/pending) |
| F8 lock came back on a random phase after a stopped oscillator | REF watchdog in `wake` (armed 4 REF cycles after SYNC, until standby or restart); the pin low until a fresh lock after a forced reacquisition; an acknowledge time-out resets the FCLK domain and the REF ends of its crossings; model stops 10 and 300 cycles after lock and after a wake; tests `loop_ckstop_n16`, `loop_stale_psc`, `loop_stale_fclk` | the pin falls within 19 cycles of a stop, no false relock (`bad_relock = 0`) at every corner | built |
| F10 the gain flag fired in locked runs and missed losses | `monitor`: frequency, phase (RUP/RDN imbalance), gain (the window's peak), lock lost, stale clock, in FLAGS; each raised by its own fault in a model run | every flag raised by its fault, none in a locked run (`flags_missed = 0`, `monitor_false_flags = 0`) | built |
| F11 `monitor_quiet` saw only short runs | every locked model run holds ≥ 20 µs armed (cold start, relock with drift, the dither near 0 and 1); the latency run holds the filter through a loss of lock | `armed_us_min` = 20 at every corner | built |
| F12 the search could fail at ss and the runner hid it | the search stops on the true 2 % bound ((\|c − T\| + 1)·50 < T); `search_windows` printed by every run, `windows_max` over all runs; row `search_flag_quiet` and `search_ran_on` over 84 cold starts a corner (model) | every N and seed locks at tt, ss, ff; windows_max 5 / 5 / 5 (model on the 1.35 um ring's records); FLAGS[4] on no healthy start of 84 (the fifth window flags only a count outside 2 %); 39 / 12 / 28 run on past a count within 2 % | built; three stops on a count within 2 % not kept (`search_run_on`) |
| F13 (in part) the model flattered the design | synthetic tables drawn around the measured ring (compressing fine gain inside 5:1 to 10:1); every row from the corner's own measured blocks; the DCR's measured step (F2) | the synthetic run locks in 11.9 µs worst, relock 2.44 µs; bench loop compares the model with the settling run from the same state, and the model's table took what that showed it lacked: a monotone cubic between its measured codes, the vernier measured in bench loop, the lock code's time-step factor (docs/model.md) | in part; per-code DCR data, VR's start-up and the decision time come with the model comparison |
| F14 relock missed 2 µs with drift | relock at every N, 8 seeds, 0 and ±2 % drift, three corners (row `relock`) | misses: see signoff/pending for the sign-off figures | open, three recorded attempts |
| F15 each search window cost ~97 REF cycles | windows back to back: each count starts on the PSC domain's acknowledgement of the new code (a search tag in the DCO word), the count straight from PSC to FCLK; model assertion on every window start (within 6 REF cycles, PROP off, no DCR input moving) | gap 20 to 28 REF cycles, up to 51 at band 0 or 15 (was 26 to 38); budget ~10 | built; the gap over budget is open (`search_window_gap`) |
| F16 a run rule fires on a healthy loop or disarms itself | the run length set from the model's longest healthy runs (41 with ring noise) with the gain latched at the run's first sign; healthy runs in every locked model run | `lock_false_losses` = 0 in blocks at every corner | built |
| F17 the proportional step misses the search residual where the fine gain is small | the search on the DCR's linearised fine curve aimed at its middle; α_p printed at each lock code (`alpha_p_pct_min/max`); a saturated-leg DCR tried (span 21.2 %, 2.1:1 compression, not kept) | α_p at the lock codes from 2.39 / 1.83 / 2.61 % (blocks, smallest): under 4 % at the smallest gain; the 64-unit PROP bank caps the g = 1 step, so U cannot raise it | open: `dcr_fine_lsb_span`, `prop_step_cover` |
| F20 the stopped-clock latch collided with standby, arming and codes | watchdog armed by `wake`'s state; codes-valid cleared by reset, restart, a write of N, a time-out or a stale event and set by a lock or a preset written in restart; a standby request during a stop | tests `loop_stby_ack_timeout`, `loop_preset_n12`; model `stop_n*_stby` at every corner | built |
| smaller: BBUP and BBDN buffered alike, the detector deck carries the load | two-stage buffers on both latch nodes; `detector.sp`, `retimer.sp` and `det.py` load BBUP with the DCR's NAND inputs (44 fF: 22 fF measured by the DCR bench at the largest word, plus legs and wire) | BBUP edges 112 / 97 ps at ss (were 395 / 342); R3 passes at every corner | built |
| smaller: PROP legs off during a search count; each window on the PSC acknowledgement | model assertion (F15's) | no assertion in any blocks run | built |
| smaller: CI's budget as a schedule in core-minutes | `make test` prints each bench run's wall time (`tests/schedule.py`) | printed by CI | built |
| F5 the top band at ss needs 0.56 to 0.62 of the bare speed after drawing | `layout/ring.py` (docs/layout.md): the stage nodes' capacitors over their own devices, one met4 spine a node, node tracks in phase order, bottom-plate metal only where its via lands, each switch beside its plate; `osc.py --drawn` (blocks prints `drawn_factor_top`, `drawn_factor_bottom`) | bench blocks by hand on e3faf67 (transmission gates, 1.35 um MIM sub-units): 0.694 / 0.685 / 0.673 at the top (ss / tt / ff; 956.8 MHz extracted at ss), 0.863 / 0.840 / 0.811 at the bottom; first drawing 0.573, second 0.598 (docs/failures.md) | built, met |
| F19 band sub-steps had no hardware | `cells/ring.spice`: 14 band units and the vernier as the 15th, 16 MIM sub-units (`BAND_V`), each band unit's MIM eight of the same sub-unit; `osc.py` measures the walk and the swap at bands 8 and 13 (`vernier_ratio`, `vernier_swap_pct`, `vernier_inl_pct`) | drawn ring, extracted (blocks by hand on e3faf67): the vernier's full step 0.977 / 0.936 / 1.005 of a band unit (tt / ss / ff), its walk within 0.44 to 0.68 % of a band step of a line; the swap leaves 3.1 / 7.5 / 1.8 % of a band step, moving with the gates' strength | built |
| F9 every band move while locked slipped ~10 ns | `seq`: in tracking a fine code at 232 or 24 walks the vernier one sub-step at a time, each compensated in I on the same edge by a learnt fine code (sub-step and swap, up and down), the swap for a band unit at v = 16; model scenario `ramp` (supply and temperature as fscale ramps across band edges, both ways, at the lowest and highest N, every corner) and the rate ladder | tt: 0 of 4 lost, peak 84 ps, gain 0.09, no flag, 110 moves with 6 swaps, fastest drift followed 0.01 %/µs; ss 3 of 4 lost, ff 3 of 4 (2 flags), at the first swap (model by hand on the 1.35 um ring's records) | built; open at ss and ff (`band_substeps`) |
| F18 a background transfer fought the ALGC | `seq`: transfer windows of 128 cycles in tracking, 16-cycle ones when the gain rises above 8 g_min; a walk move drops the open window (one writer on I); the ALGC held at a move's gain until its first window | the ramps above print the peak gain (0.25, the boost of a first sub-step near the top rail) and the flags; the jitter transfer's bandwidth at ss N = 16 rose from 4.79 to 5.09 MHz on the same table (`secal:spec:bandwidth`) | built; bandwidth open |

## Review of the third landing (F21 to F35)

"Blocks by hand" is `signoff sim signoff/secal.toml blocks --corner C` on the cells with junction
areas, the twelve-leg bank and the logic that normalises U; the sign-off run of CI measures every
row again.

| finding | test or run | result | state |
|---|---|---|---|
| F21 the loop judged by a run the specification does not ask for | bench `loop`: the settling run (behavioural ring and divider fitted at the corner, refbuf, detector and DCR in transistors, the RTL co-simulated) and the transistor run (every analog block in transistors, started in lock from the settling run's state); the cold start is `make loop-cold` | CI's sign-off run on 3ea76cd: lock_us 7.65 / 11.41 / 7.31 µs (settling run), count_errors 0 and wrong_sign 0 at every corner, start_pe 68.6 / 73.6 / 81.0 ps, power 3.05 mW and locked_pe 40.6 ps at tt (transistor run); `make loop-cold CORNER=tt`: locked at 9.08 µs, 42 ps peak, 3.08 mW | built, met; `model_agreement` open at ff (7.50 / 12.6 / 44.1 %) |
| F22 the transistor loop loses the phase while the gain descends | the settling run against the model from the same cold start, PROP word and transfers compared; the model's PROP ratio case at ±30 % | the settling run holds its phase through the descent (within −33 to +24 ps in the first 0.5 µs after the lock pin, ±6 ps after 1 µs at tt; the model −28 to +38), and so did the last `make loop-cold` (42 ps); the cold deck's ring wanders ±0.06 % from period to period at its reltol (the transistor run), which keeps the gain nine times the model's. The ratio cases miss: 5 / 2 / 4 and 8 / 8 / 8 of 8 | the descent holds; the ratio cases open (`prop_ratio_cases`, two attempts) |
| F23 a 1 µs ring stop can hang the loop | the model's `stops` scenario: 0.25, 0.5, 1, 1.5, 2, 3 µs at every N after lock and after a wake, every corner (168 runs a corner) | the hang was the search tag toggled twice before a word carried it, after a stale event at the first reacquisition; fixed in `rtl/` (docs/failures.md); no run stuck at any corner; two runs at tt relock and then hold the lock pin with the phase to 203 ps and no flag | hang fixed; the two unflagged runs open (`stop_sweep_unreported`) |
| F24 the logic is five times the field's size | the flow bench | 25,008 cells after Yosys (the twelve-leg word and U's table added about 500) | open: `flow_not_in_signoff`, `flow_bench_time`, the logic rows |
| F25 the proportional bank's dynamic weights are not binary | `cells/dcr.spice`: twelve legs, each leg of one unit cell (a minimum NAND2 and one unit device) copied 2^(k−4) times behind the DCR's own BBUP buffer, the four sub-unit legs as dividers with the switch at the supply side; `benches/measure/dcr.py` (in blocks): BBUP from the arbiter's own buffers toggling every 10 ns and every 20 ns, every single leg, both words of every carry and the full word; the model takes each leg's measured weight; fault `dcr_small_legs_inverted` | `dcr_dyn_ratio_min` (10 / 20 ns halves) 0.875 / 0.938 at tt, 0.844 / 0.922 at ss, 0.900 / 0.950 at ff; `prop_carry_dq_min_fc` 2.34 / 1.86 / 3.06 fC, positive at every carry (tt / ss / ff, blocks by hand); at every crossing 0.843 or more and 1.72 fC or more (docs/osc.md) | built, met |
| F26 leaves without junction areas, benches with ideal drivers and loads | every MOSFET of refbuf, pfd, arbiter, retimer, dcr, divider and prescaler carries ad, as, pd, ps; wire loads at 0.55 of each net's device capacitance with junctions; the block benches drive every clock and data input through a stated source impedance and load each block with its next stage (docs/det.md, docs/div.md, docs/osc.md); the ring's benches carry the held divider's and prescaler's load measured at the corner, checked against the cells at one point | PFD reset 0.534 ns at ss (≤ 0.6), least pulse 220 ps at ff (≥ 150), refbuf delay 0.222 ns (≤ 0.3), R3 at every corner (`python3 benches/measure/det.py --corner C`); the arbiter's mutex moved to LVT and a ratioed latch, the refbuf's input pair to LVT (docs/failures.md); every row of blocks measured again at tt, ss, ff | built |
| F27 FCLK and PSC straight from floating TSPC nodes | `cells/divider.spice`, `cells/prescaler.spice`: a keeper and two inverters to each output, sized for a clkbuf_16 pin and 100 µm of wire; the divider's decodes a and b as flops on P's fall beside j1, so the retimer's inputs settle two gates after P's fall; `div.py` drives CK through the ring buffer's last stages and loads FCLK and PSC as the logic does | div_ok at tt, ss and ff (f_max ≥ 2.14 / 1.86 / ≥ 2.14 GHz; CK to FCLK 269 / 345 / 220 ps at 1.86 GHz); ss_cold at 1.86 GHz counts correctly with its first rise a CK late | built, met at the three corners; the ss_cold start listed (`crossing_ss_cold_divider`) |
| F28 two faults, both in the logic | four `[[fault]]` entries: R2's (`r2_clocked_prop`, row `jitter_model`), `dcr_small_legs_inverted` (row `jitter_model` at ss, through the model), `pfd_fb_eval_length` (row `static_phase_error`) in `signoff/secal.toml`, `band_plate_via` (LVS) in `signoff/ring.toml`; R1's patch kept by hand (`tests/faults/r1_no_transfer.md`) | `pfd_fb_eval_length` by hand: spe 140 to 226 ps at tt, ss, ff (8 samples); `band_plate_via`: caught by LVS, SIGNOFF PASS; `dcr_small_legs_inverted` by hand at ss (`signoff sim … blocks --corner ss` on a patched copy): the loop never locks, `rj_model_ps` 1000 (caught) | built |
| F29 a met row moved to pending, stale figures | every locked figure of the model judged at least 20 µs past the lock rise (lock, relock, ramps, spur, bandwidth, jitter, stops, ratio); README and review table from CI's sign-off run | lock_judged_us_min 25.5 / 25.8 / 25.2, relock_judged_us_min 28.1 / 26.5 / 28.1 µs (CI on 9737709); bandwidth met | built; relock open (`secal:spec:relock`) |
| F30 the specification's own tests, the crossings, stby | `make crossings` (`benches/crossings.py`): each block's shortest bench at ss −40 °C, ff 125 °C 1.71 V, the kit's R and C high and low at tt | tables in docs/det.md, docs/div.md, docs/osc.md; the divider at ss_cold and R3 at ss_cold with 150 ps pulses miss and are listed | crossings built; the tests and `stby_sync` open |
| F31 the transistor run cannot start in lock through a wake | the transistor run: the logic preset from the model's snapshot, locked on the bench's own table (`benches/rtl_state.py`), the nodes from an open-loop run at the lock code (`.ic`), REF placed at the predicted FB rise plus ±60 ps | first FB rise within 4.8 ps of the prediction at every corner; count_errors 0, wrong_sign 0 at every corner (CI on 9737709) | built, met |
| F32 ten PROP legs cannot span α_p ≥ 4 % and resolve the settled step | twelve legs (1/16 to 128 units); U normalised at each lock from a table on the integrator's code segment (a shift and a 3-bit mantissa), set from the measured rings; `alpha_p_pct_min/max` over every cold lock's and relock's code (blocks) | α_p 4.34 to 5.83 / 4.54 to 6.16 / 3.77 to 5.28 % (blocks, the 1.35 um ring); g_min 2^-10 leaves a settled PROP word of 1 to 4 at ss, N = 16 (d12bbd6) | built; missed at ff (`prop_step_cover`) |
| F33 the first vernier sub-step of a walk leaves ±100 ps | walk gains 2^-4 and 2^-5 (about 0.3 and 0.16 % of f at every code with U normalised); the model's band-edge ramps | tt loses 1 of 4 ramps (112 ps), ss 3 of 4 (110 ps), ff none (88 ps) | open (`band_substeps`) |
| F34 a floor on the integral path's gain breaks the bandwidth | no floor in the settled state; g_min 2^-10 | bandwidth 2.39 / 1.73 / 2.35 MHz (model) | built; the transfers at the dynamic weights repeated to 1/16 LSB are open with the ratio cases (`prop_ratio_cases`) |
| F35 "each limit-cycle state" has no bound at g_min | the settling run takes the sign pattern's period from its last 64 signs (up to 32 cycles); none is found at any corner, so eight steps go at cycles spread over the run, each after the gain is back within twice its settled word; the model starts from each step's snapshot | step_mismatch_pct 7.50 / 12.6 / 44.1 (CI on 3ea76cd) | built; `model_agreement` open at ff |

## Findings after the third landing

| finding | test or run | result | state |
|---|---|---|---|
| band and vernier switches beyond 1.95 V | bench `stress`, row `switch_stress` | transmission gates to VSS-hung MIMs, gates 0..VR: 1.881 V worst, at ff (was 3.30 V) | built, met |
