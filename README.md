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

Figures at each corner (tt 1.80 V 25 °C, ss 1.71 V 125 °C, ff 1.89 V −40 °C). "blocks" is
`signoff sim signoff/secal.toml blocks --corner C` by hand in this issue (signoff's ngspice
settings, as in CI: the ring extracted from its layout, every other leaf in transistors from its
schematic, then the model around the real RTL with those measurements; tt's model figures from
`python3 model/run.py` on that run's records with the logic as committed). "ring" is the drawn
ring's own configuration. "detector" is `signoff sim signoff/secal.toml detector --corner C
--samples N`. The sign-off run in CI (`make test`) measures every row again; its table is
`build/signoff/secal/spec/table.md`. Unmet rows are marked **unmet**; all of them stand in
`signoff/pending` with their reasons.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low: lowest band, code 0 | ≤ 500 MHz | 283.7 | 190.1 | 429.2 | blocks, the drawn ring extracted |
| range_high: top band, full code | ≥ 800 MHz | 1202.4 | 929.8 | 1549.9 | blocks, the drawn ring extracted |
| band_overlap | ≥ 25 % | 61.7 | 44.2 | 74.6 | blocks |
| lock (model, worst of N = 10..16, 8 seeds) | ≤ 12 µs | 9.54 | 11.04 | 11.04 | blocks |
| relock (model, 0 and ±2 % drift) | ≤ 2 µs | **unmet**: 2.12 | **unmet**: none within ±100 ps at N = 16, +2 % | **unmet**: 3.28 | blocks |
| jitter_budget (ss, an estimate) | ≤ 15 ps | (2.92) | 1.87 | (3.73) | blocks (`model/budget.py`) |
| jitter_model (ss; stretch ≤ 12) | ≤ 15 ps | (3.51) | 5.99 | (3.24) | blocks |
| ref_spur (model) | ≤ −30 dBc | −73.4 | −71.4 | −73.9 | blocks |
| bandwidth (model, worst N) | ≤ 5 MHz | 3.30 | **unmet**: 5.09 | **unmet**: 5.01 | blocks |
| monitor_latency (model, ±1 %) | ≤ 512 cycles | 257 | 286 | 286 | blocks |
| monitor_quiet (model, every locked run ≥ 20 µs armed) | 0 flags | 0 | 0 | 0 | blocks |
| ring_ceiling (the drawn ring alone at its top, VR at VDD) | ≥ 800 MHz | 1340.7 | 1044.6 | 1704.2 | ring (`signoff run signoff/ring.toml`, SIGNOFF PASS: DRC 0 in the kit's KLayout deck and Magic, LVS match, ring.area_um2 5737.3) |
| static_phase_error (transistors, 30 mismatch samples, both-sided search) | ≤ 80 ps | 4.22 | 6.09 | 3.60 | detector, in the sign-off run of CI |
| loop_lock (transistor loop, N = 16) | ≤ 12 µs | **unmet** in CI: the bench exceeds its 30 minutes (by hand: 12.80, lock pin 9.20; see below) | **unmet** | **unmet** | loop |
| power (transistor loop, locked at 800 MHz) | ≤ 20 mW | **unmet** in CI: no figure (by hand: 2.91) | | | loop |
| model_agreement | ≤ 20 % | **not built** | | | |
| logic_tests | 0 failures | 0 of 27 | | | `python3 tests/run_logic.py` |
| logic flow rows (slack, DRC, LVS, power) | | by hand, not in CI (about 2 hours): setup **unmet** −27.4 ns, hold 0.085 ns, DRC **unmet** 199, LVS 0, power 9.07 mW | | | `python3 flow/run.py` (docs/flow.md) |

Figures in brackets are printed at corners where the row is not judged. This issue's sign-off run
of CI (`bash .ci/run` on a fresh clone of commit 0ebf98d, empty HOME) gave the same table as the
runs by hand above: `signoff run signoff/ring.toml` SIGNOFF PASS (DRC, LVS, extraction,
ring_ceiling), `signoff run signoff/secal.toml` SIGNOFF OPEN with both faults caught (R1 on row
lock, R2 on row jitter_model), exit 0, in 59 minutes (bench blocks 24 to 25 minutes a corner, the
loop bench stopped at its 30 minutes). The previous issue's run (54ae5d5, the schematic ring with
wire loads) took 72 minutes. Later commits change docs, the README and the reason texts of
`signoff/pending` only.

Other figures of the same runs: the DCR's proportional step with BBUP toggling every REF half
period, worst over the ten PROP weights with VR held, 0.936 / 0.910 / 0.952 of the static step,
right sign (architecture: ≥ 0.8; `benches/measure/dcr.py`); VR's response to BBUP 1.24 / 1.59 /
1.00 ns; VR time constant 1.39 / 1.74 / 1.09 ns; detector offset without mismatch −0.47 / 0.00 /
−0.78 ps, and the both-sided search reads 84 / 98 / 76 ps on an arbiter copy with a dead zone (as
it must); refbuf delay 0.249 / 0.272 / 0.236 ns and added jitter 0.21 / 0.25 / 0.22 ps (the m = 6 cell of this issue); the ring's white period jitter at 800 MHz 0.21 /
0.24 / 0.19 ps (`benches/measure/noise.py`); the model's gain settles at 0.0039 / 0.011 / 0.0035
(g_min = 0.00195) with a loop gain G of 0.45 / 0.70 / 0.49 (R9: ≤ 0.4; open, `limit_cycle_budget`);
search windows at most 4 / 4 / 3; loss of lock 47 to 48 REF cycles after a frequency step (F7:
open). The whole transistor loop (`python3 benches/secal.py loop --corner tt`) needs about 180 000
Newton iterations a simulated microsecond, 5 minutes a microsecond on an idle core and 10 to 20
under load: a cold start and 5 µs locked cannot end within the bench's 30 minutes (docs/design.md,
the loop deck), so its rows stand unmet in CI. By hand at tt, a warm start on the code preset
(`--preset 12,75 --span-us 1.2`) raised the lock pin at 2.64 µs at 800.1 MHz and drew 2.91 mW over
the next 1.2 µs, but its phase left ±100 ps (to −144 ps) while the ALGC's gain descended, where the
model on the same table holds within ±30 ps (docs/failures.md; plot `docs/img/loop_warm_tt.png`,
`python3 benches/plot_loop.py`). The cold start by hand (`python3 benches/secal.py loop --corner
tt`, 14.4 µs simulated in 3 h 57 min, `docs/img/loop_cold_tt.png`): the search chose band 12 in
four windows, the lock pin rose at 9.20 µs (the model on the same tables: 9.26 µs), the phase
left ±100 ps twice during the gain's descent (to −165 ps), and it held within 82 ps over the last
1.58 µs at 800.07 MHz and 2.91 mW: locked by the specification's definition at 12.80 µs, unmet. Tuning curves: `docs/img/tuning_{tt,ss,ff}.png`
(`python3 benches/measure/osc.py --corner C`); phase noise by source at ss:
`docs/img/phase_noise_ss.png` (`python3 model/plot_noise.py`, see `docs/noise.md`); detector
search: `docs/img/det_search_tt.png` (`python3 benches/measure/det.py --corner tt --plot`); lock
transient of the model: `docs/img/lock_transient.png` (`python3 model/plot_lock.py --synthetic
--n 16`). Area: the drawn ring 5737.3 µm² (`signoff run signoff/ring.toml`; layout
`docs/img/ring_layout.png`, `make layout-png`, docs/layout.md); the other analog blocks are not
drawn. The drawing keeps 0.649 / 0.638 / 0.626 of the bare ring's speed at the top (ss / tt / ff;
design review F5 asks 0.62 at ss) and 0.890 / 0.870 / 0.842 at the bottom (blocks:
`drawn_factor_top`, `drawn_factor_bottom`). Band moves while locked go through the vernier, one
sixteenth of a band at a time (docs/logic.md): the model's band-edge ramps at 0.005 %/µs hold lock
with no flag at tt (peak 71 ps; the fastest drift followed 0.01 %/µs), and lose lock in 3 of 4 at
ss and 1 of 4 at ff (`band_substeps` in signoff/pending); plot of the walk
`docs/img/ramp_walk_tt.png` (`python3 model/plot_ramp.py`, the schematic ring's first round).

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
CORNER=tt`, `make detector CORNER=ss`, `make logic`, `make model`; each block's own measurement
runs alone as `python3 benches/measure/osc.py --corner tt` (also `det.py`, `div.py`, `dcr.py`,
`noise.py`). The whole-loop deck `benches/loop.sp` runs as it stands after its corner's header,
the cells and a small run file (`benches/secal.py loop` writes them; `docs/design.md`).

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
| `benches/` | `secal.py` (benches `blocks` and `loop`), `loop.sp` (the whole-loop deck), `detector.sp`, `retimer.sp`, `measure/` (each block's measurement: oscillator, detector, divider, the DCR's dynamic step, noise) |
| `tests/` | the RTL's own tests (`run_logic.py`), the fault patches of design review R1 and R2 (`faults/`), CI's bench wall times (`schedule.py`) |
| `signoff/` | the sign-off configurations (`secal.toml`, `ring.toml`), the locked limits' copies, the pending list |
| `docs/` | design conventions, block notes (oscillator and DCR, detector, divider, noise, model, logic), registers, the review table, design failures |
