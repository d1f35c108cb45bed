# SECAL review table

Each finding of the design review of the plan (R1 to R12) and each case of the second review of
the plan, with the test or run that covers it, its result, and for what is not built yet the issue
that will carry it. "Stand-in" is the behavioural loop of `tests/rtl/tb_loop.sv`; "model" is the
real-number model of `model/` around the real RTL; "transistor loop" is `benches/secal.py loop`.

## First review (R1 to R12)

| finding | test or run | result | state |
|---|---|---|---|
| R1 integral tail: after capture the filter moves the mean proportional correction into I (transfer), α, β unchanged | model cold start, N = 10..16, 8 seeds (row `lock`, bench `blocks`, every corner); fault `r1_no_transfer` (tests/faults/r1_no_transfer.patch removes the transfer and the pull-in ramp; signoff reruns row `lock` at every corner) | lock_us 9.60 / 9.50 / 8.00 µs (tt / ss / ff, blocks). With the patch (model by hand on the same records, N = 10 and 16): no lock within 40 µs at tt, ss and ff (printed 400) | built, met |
| R2 latency and ALGC limit cycle: direct proportional path (BBUP switches the DCR's PROP legs, each at its own gate since F1), γ1, γ2, g_min set in the model | blocks prints `gain_settled`, `loop_gain_G`, the limit-cycle term (`model/budget.py`) and `rj_model_ps` at every corner; fault `r2_clocked_prop` (tests/faults/r2_clocked_prop.patch moves the proportional term back into the clocked path; signoff reruns row `jitter_model` at ss) | gain settles at 0.0039 / 0.011 / 0.0035 with the measured noise (g_min 0.00195); limit cycle 2.6 ps at ss (budget 1 ps), G 0.70 at ss (R9: 0.4); rj_model 3.94 ps at ss. With the patch (model by hand at ss): never locks, rj_model_ps printed 1000 | built; the rows are met; γ1, γ2, g_min with the measured noise are open (`limit_cycle_budget`) |
| R3 retimed pulses carry the arbiter's sign; strobe on FCLK's falling edge | `benches/retimer.sp` run inside `benches/measure/det.py` (bench `blocks`, every corner): 150 ps pulses 1 ps apart, both orders; `benches/detector.sp` drives FCLK from its own FB | r3_ok = 1 at tt, ss and ff (`python3 benches/measure/det.py --corner C`) | built |
| R4 one crossing of W, PROP and band into PSC; every DCR input changes on one PSC edge | assertion in every model run (`assert_errors`) and in the stand-in loop tests (`tests/run_logic.py`); `dco_code` unit test | assert_errors = 0 in every blocks model run at tt, ss, ff; 25 of 25 logic tests pass. The integrator held at k + 0.95 and k + 0.05: not run | built; the k + 0.95 / k + 0.05 run is open (`r4_fraction_run`) |
| R5 search in ≤ 5 windows: false position on the period, start from the reset band and the end it points to | model prints `search_windows` for every run and `windows_max` over all runs at every N and corner (F12) | windows_max 4 / 4 / 3 (blocks) | built |
| R6 range after extraction and no band wrap | `benches/measure/osc.py` prints `f_high_mhz` and `f_low_mhz` (bench `blocks`); stand-in tests `loop_rail_band15`, `loop_rail_band0`; model runs with the table scaled to park at each end | f(15, 255) = 940 MHz at ss (≥ 880), f(0, 0) = 446 MHz at ff (≤ 455), schematic with wire loads for a factor of 0.65; rail tests pass, no wrap. The drawn ring: not built | built on the schematic; the extracted ring comes with the layout |
| R7 capacitive bands, DCR for fine tuning only | `osc.py` prints the LSB and span of every band (tuning curves `docs/img/tuning_{tt,ss,ff}.png`) | span 17.8 / 18.4 / 16.2 % (budget ≥ 20 %), largest LSB 0.22 % at code 0 (budget ≤ 0.1 %) at tt / ss / ff: the triode legs compress 7:1 over the code | open: listed in signoff/pending (`dcr_fine_lsb_span`) |
| R8 restart and standby order: DCR_EN and RUN apart, RUN clamp, `wake` owns the order | `osc.py` start test from every node and VR at 0 V (bench `blocks`, every corner); model assertions (RUN after DCR_EN, lock low in standby); stand-in tests `loop_relock_*` | start_ok = 1 at tt, ss and ff; assertions clean; relock tests pass | built |
| R9 bandwidth with latency | model bandwidth sweep with peaking at every N (bench `blocks`, every corner) | bandwidth 3.42 / 3.16 / 3.07 MHz worst of N (row met); with the measured ring noise G = 0.45 / 0.70 / 0.49 against 0.4 | row met; G over its budget is open (`limit_cycle_budget`) |
| R10 honest phase-step comparison | bench `loop`, row `model_agreement` | not built; the loop bench now prints the model's phase error beside the transistor loop's (F3) | listed in signoff/pending; the issue on the model against the transistors |
| R11 N[4:0], N static, written only in restart | model and transistor loop cold start at N = 16; stand-in test `loop_nwrite_16_to_10` (a write of N while locked restarts and relocks) | model lock at N = 16: 7.80 µs (tt, measured table); transistor loop at N = 16: 9.48 / 7.88 / 3.90 µs (tt / ss / ff); the write of N test passes | built |
| R12 monitor armed one window after lock, disarmed by standby, restart and N | model: `monitor_false_flags` over every locked run, each held ≥ 20 µs armed (cold, relock with drift, the dither near 0 and 1; F11), `monitor_flag_cycles` at ±1 % with the filter held | 0 false flags, `armed_us_min` = 20, flag after 287 / 256 / 257 REF cycles worst (blocks) | built |

## Second review of the plan (cases 1 to 4)

The cases were found by reading the plan; each held for the plan as written.

| case | what held | test or run | result | state |
|---|---|---|---|---|
| 1 relock after drift in standby | wake had no transfer of the mean proportional correction, so a ring that drifted 0.5 % relocked only through β (τ ≈ 20 µs) | model relock with −2 % and +2 % drift in standby (`relock_us_drift`, bench `blocks`); stand-in `loop_drift_relock_n16` | built: after wake the integrator ramps while the sign holds, then transfer windows; every N relocks at every corner, in 2.44 / 2.70 / 5.32 µs worst (blocks) | still open: listed in signoff/pending (`secal:spec:relock`, three attempts) |
| 2 stopped oscillator keeps lock high | nothing in REF noticed a count that never came or a stopped FCLK, and the standby acknowledge could hang | stand-in tests `loop_stale_psc`, `loop_stale_fclk`, `loop_stby_ack_timeout` | lock falls and the frequency flag rises with PSC or FCLK stopped; the acknowledge times out with its flag | built |
| 3 wake on codes that were never valid | a standby during the search woke into pull-in on a band several steps off | stand-in test `loop_codes_invalid_wake` (standby during the search: the search runs on wake) | passes | built |
| 4 drift in service forces a band move that breaks lock | a rail move switches a whole band with an offset whose error is ~10 % of a band | none yet | not built: a rail move is one band step with I re-centred by the measured band step | listed in signoff/pending (`band_substeps`) |
