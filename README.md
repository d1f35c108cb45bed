# SECAL

SECAL is a 500 to 800 MHz all-digital bang-bang PLL, the fabric clock of a network-on-chip
switch, on SKY130 at 1.8 V ± 5 %, −40 to 125 °C. It multiplies a 50 MHz reference by N = 10 to 16,
finds its band by a counted false-position search, locks with a proportional-integral filter whose
gain an adaptive loop gain controller sets (after the adaptive-loop-gain ADPLL paper, section III),
relocks from standby on retained codes, and reports its own health. The analog blocks are
hand-written ngspice subcircuits on the kit's devices; the loop logic is synthesisable
SystemVerilog; a real-number model runs around the real RTL.

## Block diagram

```
REF_IN ─[refbuf]─ REF ─┬──────────► [pfd]─UP,DN─►[arbiter]─BBUP,BBDN─┬─►[retimer]─RUP,RDN,SGN─► FCLK logic
                       │              ▲ FB=FCLK                      │      ▲ FCLK falling         │ W, PROP, band
                       │              │                              └──────┼──────┐ (direct     ▼ (one crossing)
                       │      [divider ÷N]◄──┐                              │      ▼  prop path)  PSC logic
                       │                     ├── CK ◄─[ring + buffer]◄─ VR ◄─[dcr]◄─ FINE, DITH, PROP
                       │      [prescaler ÷8]◄┘  ▲ BAND_T, BAND_V (vernier)  (CLK_OUT)  ▲
                       │            └─ PSC ─────┼─────────────────────────────────────┘ counters, ΔΣ, code
                       └────────────────────────┴──► REF logic: regs, wake, windows, monitor
```

## Results

Figures at each corner (tt 1.80 V 25 °C, ss 1.71 V 125 °C, ff 1.89 V −40 °C), from CI's sign-off
run on commit 3ea76cd (`CI=true bash .ci/run` on a fresh clone with `../shared` beside it, empty
HOME), except where a row names the model as committed (see below). "blocks" is the bench that
measures every leaf in transistors (the ring extracted from its layout, every other leaf from its
schematic with junction areas and wire loads) and runs the model around the real RTL with those
measurements; "loop" is the bench of the settling run and the step comparison; "transistor" is the
transistor run; "stress" is the ring's switches in a running ring; "ring" is the drawn ring's own
configuration; "detector" is the detector's deck under mismatch. The full table is
`build/signoff/secal/spec/table.md`. Unmet rows are marked **unmet**; each stands in
`signoff/pending` with its reason.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low: lowest band, code 0 | ≤ 500 MHz | 291.8 | 198.4 | 431.2 | blocks, the drawn ring extracted |
| range_high: top band, full code | ≥ 800 MHz | 1236.0 | 955.4 | 1589.6 | blocks, the drawn ring extracted |
| band_overlap | ≥ 25 % | 40.1 | 38.1 | 42.4 | blocks |
| lock (model, worst of N = 10..16, 8 seeds, judged 20 µs past the lock rise) | ≤ 12 µs | 11.06 | 11.32 | 11.28 | blocks |
| relock (model, 0 and ±2 % drift, judged to the end of the run) | ≤ 2 µs | 1.88 | **unmet**: 3.90 (the eight seeds of N = 11 with +2 % drift, 3.4 to 3.9 µs; the others 1.70 to 1.90) | 1.88 | blocks |
| search_flag_quiet (model, healthy cold starts with FLAGS[4], of 84) | 0 | 0 | 0 | 0 | blocks |
| jitter_budget (ss, an estimate) | ≤ 15 ps | (4.10) | 4.55 | (4.29) | blocks (`model/budget.py`) |
| jitter_model (ss; stretch ≤ 12) | ≤ 15 ps | (4.38) | 4.89 | (4.83) | blocks |
| ref_spur (model) | ≤ −30 dBc | −75.7 | −71.3 | −64.8 | blocks |
| bandwidth (model, worst N) | ≤ 5 MHz | 1.73 | 2.44 | 1.84 | blocks |
| monitor_latency (model, ±1 %) | ≤ 512 cycles | 256 | 254 | 287 | blocks |
| monitor_quiet (model, every locked run ≥ 20 µs armed) | 0 flags | 0 | 0 | 0 | blocks |
| switch_stress (worst \|Vgd\|, \|Vgs\|, \|Vds\| of any band or vernier switch, extracted ring) | ≤ 1.95 V | 1.793 | 1.694 | 1.881 | stress |
| ring_ceiling (the drawn ring alone at its top, VR at VDD) | ≥ 800 MHz | 1375.8 | 1071.5 | 1745.0 | ring (`signoff run signoff/ring.toml`, SIGNOFF PASS: DRC 0, LVS match, ring.area_um2 5111.3, fault `band_plate_via` caught) |
| static_phase_error (the detector alone, mismatch, both-sided search, REF and FB driven alike: the refbuf's and divider's own edges are not in it) | ≤ 80 ps | 7.81 (30 samples) | 11.56 (30 samples) | 5.94 (30 samples) | detector |
| loop_lock (settling run: cold start at N = 16 to locked, then held 5.2 µs) | ≤ 12 µs | 7.65 | 11.41 | 7.31 | loop (settling run) |
| model_agreement (200 ps reference step at eight states, model against the settling run) | ≤ 20 % | 7.50 | 12.6 | **unmet**: 44.1 | loop |
| loop_count, loop_sign (ten REF cycles at +60 and −60 ps) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | transistor |
| loop_start_pe (largest phase error over those ten cycles) | ≤ 100 ps | 68.6 | 73.6 | 81.0 | transistor |
| loop_hold (at tt, 1.22 µs locked from zero phase error) | ≤ 100 ps | 40.6 | | | transistor |
| power (at tt, every analog block, VDDA) | ≤ 20 mW | 3.05 | | | transistor |
| logic_tests | 0 failures | 0 of 27 | | | `python3 tests/run_logic.py` |
| logic flow rows (slack, DRC, LVS, power) | | by hand on an earlier logic, not in CI (about 2 hours): setup **unmet** −27.4 ns, hold 0.085 ns, DRC **unmet** 199, LVS 0, power 9.07 mW | | | `python3 flow/run.py` (docs/flow.md) |

Figures in brackets are printed at corners where the row is not judged. CI's run on 3ea76cd ended
in 74 minutes with exit 0: `signoff run signoff/ring.toml` SIGNOFF PASS, `signoff run
signoff/secal.toml` SIGNOFF OPEN (20 of 27 rows met; relock, model_agreement and the five flow
rows open) with its three faults caught (`r2_clocked_prop` and `dcr_small_legs_inverted` on row
jitter_model at ss, `pfd_fb_eval_length` on row static_phase_error) in 10 minutes. Four benches ran
at once there: bench blocks took 14.1 minutes a corner at most, loop 46.1, transistor 17.7 and
stress 5.0.

Other figures of the same runs (tt / ss / ff):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| α_p at g = 1 over every lock and relock code (U normalised; the architecture's ≥ 4 %) | 4.34 to 5.83 % | 4.54 to 6.16 % | 3.77 to 5.28 % (`prop_step_cover`) | blocks (`alpha_p_pct_min`, `_max`) |
| the PROP bank's worst dynamic charge over its static step, 10 / 20 ns halves, BBUP from the arbiter (≥ 0.8) | 0.875 / 0.938 | 0.843 / 0.922 | 0.900 / 0.950 | blocks (`dcr_dyn_ratio_min_10`, `_20`) |
| smallest charge step across a carry of the PROP word (> 0) | 2.33 fC | 1.85 fC | 3.03 fC | blocks (`prop_carry_dq_min_fc`) |
| settled gain (g_min 2^-10), loop gain G | 0.0048, 0.76 | 0.0059, 0.81 | 0.0046, 0.71 | blocks |
| PFD reset (≤ 0.6 ns at ss), least pulse (≥ 150 ps at ff) | 0.400 ns, 279 ps | 0.534 ns, 372 ps | 0.317 ns, 220 ps | blocks (`det.py`) |
| refbuf delay (≤ 0.3 ns), added jitter (≤ 0.3 ps) | 0.225 ns, 0.111 ps | 0.222 ns, 0.154 ps | 0.223 ns, 0.106 ps | blocks (`det.py`, `noise.py`) |
| divider and prescaler to 1.86 GHz, every N; CK to FCLK there | yes (f_max 2.14 GHz); 269 ps | yes (1.86 GHz); 345 ps | yes (2.14 GHz); 220 ps | blocks (`div.py`) |
| the drawing's speed against the bare ring, top and bottom | 0.685, 0.840 | 0.694, 0.863 | 0.673, 0.811 | blocks (`drawn_factor_*`) |
| the vernier's full step over a band unit's (`vernier_ratio`) | 0.977 | 0.936 | 1.005 | blocks |
| the ring's white period jitter at 800 MHz | 0.21 ps | 0.26 ps | 0.18 ps | blocks (`noise.py`) |

The proportional bank has twelve binary legs (1/16 to 128 fine units), each unit leg built of one
cell so that the legs add as the loop drives them, with BBUP from the arbiter's own buffers
(docs/osc.md). The logic normalises U at each lock from the fine gain of its code, so α_p sits near
5 % of f everywhere, and with g_min at 2^-10 the jitter transfer's bandwidth stays at or under
2.5 MHz (docs/logic.md). Every block bench drives its inputs through a stated source impedance and
loads each block with its next stage (docs/det.md, docs/div.md); the crossings (`make crossings`)
are tabled in the same notes. The whole transistor loop needs about 180 000 Newton iterations a simulated microsecond, so benches
`loop` and `transistor` judge the closed loop by the two runs that the specification allows
(docs/design.md). The
settling run has a behavioural ring and divider fitted at the corner (the ring cell in transistors
on a VR source, `benches/measure/ringvr.py`), every other analog block in transistors and the RTL
co-simulated; it locks from a cold start at N = 16, holds, then takes a 200 ps reference step at
eight states, and the model starts from each step's snapshot of the logic beside it. The
transistor run measures its own oscillator table and DCR record near the 800 MHz code, locks the
model on them, and starts every analog block in transistors in lock from the model's snapshot
(`benches/transistor_run.py`), with REF 60 ps early and late and, at tt, a 1 µs run from zero
phase error. The whole transistor cold start is `make loop-cold CORNER=tt`:
46 minutes of ngspice, locked by the specification's definition at 9.08 µs with a peak phase error
of 42 ps and 3.08 mW at 800.004 MHz (the logic before the stopped-ring fix; docs/design.md).
Tuning curves: `docs/img/tuning_{tt,ss,ff}.png` (`python3 benches/measure/osc.py --plot` on the blocks records of CI's run on 9737709);
phase noise by source at ss: `docs/img/phase_noise_ss.png` (`python3 model/plot_noise.py`,
docs/noise.md); detector search: `docs/img/det_search_tt.png` (`python3 benches/measure/det.py
--corner tt --plot docs/img/det_search_tt.png`); lock transient of the model:
`docs/img/lock_transient.png` (`python3 model/plot_lock.py --synthetic --n 16`). Area: the drawn
ring 5111.3 µm² (`signoff run signoff/ring.toml`; layout `docs/img/ring_layout.png`, `make
layout-png`, docs/layout.md); the other analog blocks are not drawn. Band moves while locked go
through the vernier, one sixteenth of a band at a time (docs/logic.md): the model's band-edge ramps
at 0.005 %/µs lose lock in none of 4 at tt and 3 of 4 at ss and at ff (`band_substeps` in
signoff/pending), at the first swap, whose residual moves with the corner.

## Running it

Two commands set up and run a fresh machine (the `chip` machine image, with ngspice, Icarus
Verilog, Verilator, Yosys, the SKY130 kit under `$PDK_ROOT` and `signoff`):

```
make          # main job: the blocks bench at tt — every leaf measured in transistors,
              # the model locked around the real RTL with those figures; every row is
              # printed, met or missed, and the job fails only when a simulation fails
make test     # the tests: the ring's layout (layout/ring.py), `signoff run signoff/ring.toml`
              # (the drawn ring: DRC, LVS, extraction, ring_ceiling), `signoff run
              # signoff/secal.toml` (every bench at every corner on the extracted ring, the
              # RTL's own tests among them), then the open items of signoff/pending and each
              # bench run's wall time
```

`.ci/run` installs what the project uses and runs `make test`. While designing: `make loop
CORNER=tt`, `make transistor CORNER=tt`, `make stress CORNER=ff`, `make loop-cold CORNER=tt` (hours), `make detector CORNER=ss`, `make logic`, `make
model`, `make unit`; each block's own measurement
runs alone as `python3 benches/measure/osc.py --corner tt` (also `det.py`, `div.py`, `dcr.py`,
`noise.py`); `make crossings` runs each block's shortest bench at the crossings outside CI. The whole-loop deck `benches/loop.sp` runs as it stands after its corner's header,
the cells and a small run file (`benches/secal.py cold` writes them; `docs/design.md`).

## Sign-off

`signoff` is a tool this project needs: it judges the specification's rows from the project's
benches (`signoff/secal.toml`, which includes the locked `signoff/secal.limits.toml`) and the
drawn ring (`signoff/ring.toml`, which includes the locked `signoff/ring.limits.toml`). The last
line of each run is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed, with its reason, in `signoff/pending`, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| `cells/` | one analog leaf a file (refbuf, pfd, arbiter, retimer, dcr, ring, divider, prescaler) and the parents `bbpd`, `secal_analog` |
| `layout/` | `ring.py`: the ring drawn with klayout.db (`make layout` writes `build/layout/ring.gds`; docs/layout.md) |
| `rtl/` | the loop logic, one module a file; top `secal_logic` |
| `model/` | real-number models of the oscillator, divider, prescaler and detector around the real RTL; `run.py`; `budget.py` |
| `benches/` | `secal.py` (benches `blocks`, `loop` and `transistor`, and the cold start), `settling.py` with `settling.sp` and `settling_cosim.sv` (the settling run), `transistor_run.py` with `loop_locked.sp` (the transistor run), `step_response.py` (the step comparison), `rtl_state.py` (the logic's state from a VCD snapshot), `loop.sp` (the whole-loop deck), `detector.sp`, `retimer.sp`, `measure/` (each block's measurement: oscillator, detector, divider, the DCR's dynamic step, noise; `stress.py`, bench `stress`: the ring's switches' voltages), `crossings.py` (`make crossings`) |
| `tests/` | the measurement scripts' tests (`test_*.py`, `make unit`), the RTL's own tests (`run_logic.py`), the fault patches (`faults/`: R2's in the logic, the DCR's and the PFD's in circuits, the ring's layout, and R1's, kept by hand), CI's bench wall times (`schedule.py`) |
| `signoff/` | the sign-off configurations (`secal.toml`, `ring.toml`), the locked limits' copies, the pending list |
| `docs/` | design conventions, block notes (oscillator and DCR, detector, divider, noise, model, logic), registers, the review table, design failures |
