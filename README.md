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
                       │      [prescaler ÷8]◄┘  ▲ BAND_T   (CLK_OUT)                  ▲
                       │            └─ PSC ─────┼─────────────────────────────────────┘ counters, ΔΣ, code
                       └────────────────────────┴──► REF logic: regs, wake, windows, monitor
```

## Results

Figures at each corner (tt 1.80 V 25 °C, ss 1.71 V 125 °C, ff 1.89 V −40 °C). "blocks" is
`python3 benches/secal.py blocks --corner C --jobs 1` (the same script as the sign-off bench
`blocks`), "loop" is `python3 benches/secal.py loop --corner C` (sign-off bench `loop`; the RTL as
committed), "detector" is `signoff sim signoff/secal.toml detector --corner C --samples 8`. The
sign-off run in CI (`make test`) measures every row again; its table is
`build/signoff/secal/spec/table.md`. Unmet rows are marked **unmet**; all of them stand in
`signoff/pending` with their reasons.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low: lowest band, code 0 | ≤ 500 MHz | 310 | 216 | 446 | blocks (schematic with wire loads; not drawn yet) |
| range_high: top band, full code | ≥ 800 MHz | 1231 | 940 | 1584 | blocks (as above) |
| band_overlap | ≥ 25 % | 53 | 42 | 59 | blocks |
| lock (model, worst of N = 10..16, 8 seeds, drift 0/±2 %) | ≤ 12 µs | 9.70 | 9.86; **unmet** in the sign-off run (no lock at N = 10 in one run) | 9.46 | blocks |
| relock (model) | ≤ 2 µs | **unmet**: no relock at some N | **unmet**: 3.34 | **unmet**: no relock at some N | blocks |
| jitter_budget, jitter_model (ss) | ≤ 15 ps | — | **not measured**: ring noise not run | — | blocks |
| ref_spur (model) | ≤ −30 dBc | −66.6 | −62.5 | −77.7 | blocks |
| bandwidth (model, worst N) | ≤ 5 MHz | 2.40 | 2.77 | 2.32 | blocks |
| monitor_latency (model, ±1 %) | ≤ 512 cycles | 257 | 256 | 255 | blocks |
| monitor_quiet (model) | 0 flags | 0 | 0 | 0 | blocks |
| static_phase_error (transistors, mismatch) | ≤ 80 ps | 3.44 | 5.75 | 1.83 | detector, 8 samples (CI: 30) |
| loop_lock (transistor loop, N = 16) | ≤ 12 µs | 9.48 | 7.88 | 3.90 | loop, by hand; **unmet** in the sign-off run (see below) |
| power (transistor loop, locked at 800 MHz) | ≤ 20 mW | 2.93 | (2.33) | (4.16) | loop, by hand (the row is at tt); **unmet** in the sign-off run |
| model_agreement | ≤ 20 % | **not built** | | | |
| logic_tests | 0 failures | 0 of 23 | | | `python3 tests/run_logic.py` |
| logic flow rows (slack, DRC, LVS, power) | | **not built** | | | |

The transistor loop figures above come from `python3 benches/secal.py loop --corner C` run by hand
(ngspice with no compatibility mode; 68, 43 and 36 minutes at tt, ss and ff with the three running
at once). In the sign-off run (`make test`), where ngspice takes signoff's own settings
(`ngbehavior=hsa`), no corner of the loop bench finished within the bench's 60 minutes, so
`loop_lock` and `power` stand unmet there and in `signoff/pending`.

Other figures of the same runs: phase error after lock in the transistor loop 47 / 37 / 44 ps
(tt / ss / ff, largest); the transistor loop ends at 800.0 MHz at every corner it locked at.
Ring and DCR power near 800 MHz 2.77 / 2.21 / 3.99 mW; VR time constant 1.39 / 1.76 / 1.06 ns;
detector offset without mismatch −0.38 / 0.50 / −0.80 ps; refbuf delay 0.26 / 0.29 / 0.25 ns;
divider works at every N to 1.84 / 1.38 / 2.3 GHz (`benches/measure/div.py`); the model's gain
settles at g_min = 2^-9 with a loop gain G of 0.30 / 0.40 / 0.39 (R9: ≤ 0.4). Tuning curves:
`docs/img/tuning_{tt,ss,ff}.png` (`python3 benches/measure/osc.py --corner C`); lock transient of
the model: `docs/img/lock_transient.png` (`python3 model/plot_lock.py --synthetic --n 16`).
Area: nothing is drawn yet.

## Running it

Two commands set up and run a fresh machine (the `chip` machine image, with ngspice, Icarus
Verilog, Verilator, Yosys, the SKY130 kit under `$PDK_ROOT` and `signoff`):

```
make          # main job: the blocks bench at tt — every leaf measured in transistors,
              # the model locked around the real RTL with those figures, the figures printed
make test     # the tests: `signoff run signoff/secal.toml` (every bench at every corner,
              # the RTL's own tests among them), then the open items of signoff/pending
```

`.ci/run` installs what the project uses and runs `make test`. While designing: `make loop
CORNER=tt`, `make detector CORNER=ss`, `make logic`, `make model`; each block's own measurement
runs alone as `python3 benches/measure/osc.py --corner tt` (also `det.py`, `div.py`).

## Sign-off

`signoff` is a tool this project needs: it judges the specification's rows from the project's
benches (`signoff/secal.toml`, which includes the locked `signoff/secal.limits.toml`). Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed, with its reason, in `signoff/pending`, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| `cells/` | one analog leaf a file (refbuf, pfd, arbiter, retimer, dcr, ring, divider, prescaler) and the parents `bbpd`, `secal_analog` |
| `rtl/` | the loop logic, one module a file; top `secal_logic` |
| `model/` | real-number models of the oscillator, divider, prescaler and detector around the real RTL; `run.py`; `budget.py` |
| `benches/` | `secal.py` (benches `blocks` and `loop`), `detector.sp`, `retimer.sp`, `measure/` (each block's measurement) |
| `tests/` | the RTL's own tests (`run_logic.py`) |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `docs/` | design conventions, block notes, registers, the review table, design failures |
