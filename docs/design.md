# SECAL design conventions

The conventions that every block, the logic, the model and the benches share. The architecture
(blocks, ports, budgets) is the source; this page fixes what it leaves to the design.

## Codes and signs

| quantity | convention |
|---|---|
| band b | b = number of ones in `BAND_T[14:0]`, thermometer: `BAND_T[i] = (b > i)`; 0 to 15; higher b, higher frequency; the period is linear in b (capacitive bands) |
| fine code F | F = 16·(ones in `FINE_T[14:0]`) + `FINE_B[3:0]` (binary 8,4,2,1), 0 to 255, in fine LSB units; higher F, higher VR, higher frequency |
| DCR unit | one fine LSB leg; `DITH` is one unit; `PROP[k]` is 2^(k−4) units (1/16 to 128, full scale 255 15/16) as the loop drives it, and conducts only while `BBUP` is high |
| DCR code u | u = F + DITH + BBUP·P/16, P = `PROP[11:0]` as an integer; the oscillator table is given over u (0 to 384: 320 is F = 255 with DITH and PROP legs 0 to 9, 384 is F = 255 with PROP 2064, the top of W + P/32) |
| sign | `BBUP` high means REF's edge came before FB's (FB late): speed up. `SGN` is `BBUP` sampled on FCLK's falling edge; e = +1 when `SGN` is 1 |
| reset code | band 8, F = 128 |
| proportional step | `PROP` holds P = 2·g·α·U·16 (saturated at 4095); the logic subtracts P/32 units from W, so the step is ±g·α·U LSB about W |

## Clocks and controls

| signal | meaning |
|---|---|
| REF | 50 MHz reference after `refbuf`; always running |
| CK | ring buffer output, N·50 MHz in lock (500 to 800 MHz) |
| FCLK | divider output; rises N CK cycles after `SYNC` rises, falls ⌊N/2⌋ CK cycles after each rise |
| PSC | prescaler output, CK/8 |
| `DCR_EN` | high: DCR legs may conduct; low: every leg open, VR left to leakage (it does not reach 0: the header's leakage against the stopped ring's holds it at a few hundred mV), and the ring stays stopped |
| `RUN` | low: stage 0 clamped differentially, ring stopped; rise launches one edge |
| `SYNC` | low: divider held; rising on a REF edge starts the first comparison near zero phase |
| PFD `RSTB`, prescaler `RSTB` | low: cleared and held |

## Logic top: `rtl/secal_logic.sv`

```
module secal_logic (
  input  logic        ref_clk,  // REF
  input  logic        fclk,     // FCLK
  input  logic        psc,      // PSC
  input  logic        sgn,      // SGN: BBUP sampled on FCLK's falling edge
  input  logic        rup,      // RUP: one-FCLK pulse, stretched UP and BBUP
  input  logic        rdn,      // RDN: one-FCLK pulse, stretched DN and BBDN
  input  logic        rst_n,    // asynchronous, active low
  input  logic        stby,     // standby request (pin)
  input  logic [3:0]  paddr,
  input  logic        psel, penable, pwrite,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        lock, irq,
  output logic        dcr_en, run, psc_rstb, pfd_rstb, sync,
  output logic [4:0]  n,
  output logic [14:0] band_t,
  output logic [14:0] fine_t,
  output logic [3:0]  fine_b,
  output logic        dith,
  output logic [11:0] prop
);
```

## Measurement records

Each block's measurement module in `benches/measure/` runs its own ngspice decks through the
corner's header and netlist, and returns a dictionary that `benches/secal.py` prints and hands to
the model as JSON.

| module | record |
|---|---|
| `osc.py` | `corner`; `bands`: for each band, `band`, `u` (DCR codes swept) and `f_mhz`; `vr_tau_ns`; `start_ok` (ring started from 0 V); `p_mw_800` where measured |
| `det.py` | `offset_ps` (input offset at equal up and down), `meta_ps` (window in which the decision is not settled before the strobe), `r3_ok` (design review R3), `pfd_min_pulse_ps`, `refbuf_delay_ns`, `p_mw` |
| `div.py` | `div_ok` (every N at 0.3 GHz, 0.8 GHz and the corner's top CK), `div_fail_count`, `f_max_ghz`, `p_div_mw`, `p_psc_mw` |
| `dcr.py` | `prop_free_ratio` and `prop_ratio` (12 each: leg k's charge as the loop drives it over its nominal 2^(k−4) units, with VR free on the ring's load and with VR held), `vr_bbup_tau_ns`; `dcr_dyn_ratio_min`, `prop_carry_dq_min_fc` and the rest defined in its docstring |

## Bench loop

The whole transistor loop needs more than 30 minutes a corner (below), so bench `loop` judges the
closed loop by two runs, each printing its own figures: the settling run (a behavioural ring and
divider fitted at the corner, every other analog block in transistors) from a cold start to lock
at N = 16, 5.2 us held, then a 200 ps reference step at each of eight states, with the model
started from each step's snapshot beside it; and the transistor run, every analog block in
transistors, started in lock from the settling run's state at the end of its hold. Before them the
bench measures what they need, two processes at once: the ring on a VR source for the settling
run's fit, and the model's oscillator table (every band at codes 0, 128 and 255, the full sweep in
the bands within 15 % of 800 MHz, the vernier at bands 8 and 13, VR's time constant) and DCR
record.

| figure | run | definition |
|---|---|---|
| `lock_us` | settling | rst_n rising to locked (lock up, and every FCLK rise within ±100 ps of the buffered REF rise from then to the end of the hold); the run's length when it did not hold 5 us |
| `settling_pe_rms_ps`, `settling_pe_peak_ps`, `settling_gain_word` | settling | over the held span |
| `model_lock_us`, `model_pe_peak_ps`, `model_gain_word` | model | the same cold start, noise-free, with the bench's table and DCR record |
| `settling_t50_ns`, `model_t50_ns`, `settling_t10_ns`, `model_t10_ns`, `step_mismatch_pct` | settling and model | the step comparison of `benches/step_response.py` (docs/model.md) |
| `count_errors`, `wrong_sign` | transistor | over ten REF cycles in each of two runs (below) |
| `start_pe_ps` | transistor | the largest phase error over the ten cycles of the +60 and −60 ps runs |
| `power_mw`, `locked_pe_ps` | transistor, tt | over a 1 us run started from zero phase error |

CI's sign-off run on 3ea76cd (benches loop and transistor at each corner, four benches at once):

| figure | tt | ss | ff |
|---|---|---|---|
| lock_us (settling run) | 7.65 | 11.41 | 7.31 |
| held_us, settled gain word | 5.24, 420 | 5.24, 32 | 5.24, 32 |
| pe rms / peak over the hold (ps), settling run | 5.0 / 21.4 | 4.9 / 30.9 | 4.7 / 25.9 |
| the model's cold start: lock_us, peak (ps) | 9.38, 24 | 11.48, 33 | 7.36, 21 |
| to 50 % / to 10 % (ns), settling run | 439 / 817 | 526 / 780 | 615 / 1184 |
| to 50 % / to 10 % (ns), model | 472 / 861 | 505 / 879 | 773 / 1707 |
| step_mismatch_pct | 7.50 | 12.6 | 44.1 |
| count_errors, wrong_sign, start_pe_ps (transistor run) | 0, 0, 68.6 | 0, 0, 73.6 | 0, 0, 81.0 |
| first FB rise from the prediction (ps), +60 / −60 run | −4.4 / −4.7 | +4.8 / +4.5 | +2.0 / +1.8 |
| power_mw, locked_pe_ps (1.22 us) | 3.05, 40.6 | | |
| wall time (minutes): bench loop, bench transistor | 38.9, 17.2 | 41.0, 15.7 | 46.1, 17.7 |

## The whole transistor cold start (make loop-cold)

`benches/loop.sp` is the whole transistor loop as a plain ngspice deck: supplies, the 50 MHz
reference, reset, the bridges, the logic by `d_cosim` (Icarus, `benches/loop_cosim.sv` around the
real `secal_logic`), options, `.tran` and `.control`. `make loop-cold CORNER=C` runs it through
`benches/secal.py cold`, which writes a top deck in the run folder that includes the corner's
header, the leaf cells (the schematic ring: the run is outside signoff), the run's own
`loop_run.spice` (`.param tstop tspan` and the `d_cosim` model with the compiled RTL's path) and
then `benches/loop.sp`. The run goes to the lock pin's rise and on for `tspan` = 5.2 us (at least
5 us locked); if lock is down then, on to its next rise; `tstop` = 12 + 5.2 us caps a run that does
not lock. The logic writes `loop_logic.txt` (time, gain word, band, fine, PROP, lock on each FCLK
rise), from which the run prints the settled gain word, and the model runs the same cold start
beside it.

The last run, `make loop-cold CORNER=tt` on commit e9c3874 (the logic before the stopped-ring fix
in `rtl/`), took 2740 s of ngspice on a machine loaded with four other jobs:

| figure | transistor loop | model, same cold start |
|---|---|---|
| lock_us | 9.08 | 9.08 |
| pe_peak_ps, pe_rms_ps (after lock) | 42.3, 11.8 | 44, 4.16 |
| settled gain word | 279 (peak 1024) | 32 |
| power_mw | 3.08 over 5.2 us at 800.004 MHz | |

The transistor loop held its phase through the gain's descent in this run (design review F22 saw
-165 ps on an earlier logic and DCR). Its gain stays about nine times the model's: at this deck's
reltol of 2e-3 the ring wanders by about ±0.06 % from one FB period to the next (the transistor
run, below), which keeps the ALGC's signs in runs.

Figures of the deck as it was when it was bench `loop`: `lock_us`, `power_mw` (VDDA over the
locked span), `f_ck_mhz`, `gain_word` (mean of the ALGC word over the locked span; 32768 = 1),
`pe_rms_ps` (about the mean), `pe_peak_ps` and `pe_mean_ps` from lock to the end, and beside them
the model's `model_lock_us`, `model_gain`, `model_pe_rms_ps` and `model_pe_peak_ps`.

Simulation speed (design review F4), each measured on a 0.4 to 0.6 us probe of the deck with
`rusage` (Newton iterations are the measure; CPU seconds move with the machine's load):

| change | measured | kept |
|---|---|---|
| largest step 40 -> 25 ps | ring + DCR near 800 MHz against a 2.5 ps, reltol 1e-4 reference: 40 ps 0.55 % slow (tt), 30 ps 0.24 %, 25 ps 0.13 (tt), 0.14 (ss), 0.16 % (ff); the loop's iterations a microsecond +4 % (fewer rejected points: 10 % against 20 %) | 25 ps: the 40 ps step moved the ring by more than 0.3 % |
| `adc_bridge` delay 1 -> 20 ps | 69854 against 69763 iterations over 0.4 us: no change | 20 ps (harmless) |
| device bypass on | ring + DCR: 12 % less load time | on |
| ngbehavior=hsa (signoff) against none | same iterations and time points; the hsa run's load time +18 % on a loaded machine, but equal on the ring alone | signoff's, as CI |
| `trtol` 7 -> 14 (0.5 us probe, tt, from rst_n: wake and the first search window) | the same 22 774 accepted points and 91 500 iterations: the step is the 25 ps ceiling, not the truncation error | 7 |
| largest step 40 ps with `trtol` 14 | points -25 %, but 4.75 iterations a point against 4.0: iterations -11 %, time -10 %; the ring 0.17 % slow against the 25 ps run | 25 ps (the ring's accuracy) |
| `reltol` 2e-3 -> 5e-3 | iterations -16 %, time -9 %; the ring 0.03 % slow | 2e-3 (the ring and VR as every other bench measures them) |
| `method=gear` | iterations +26 %, time +13 % | trap |
| device bypass off (again, whole deck) | iterations -2 %, time +11 % | on |
| the DCR's 20 code inverters removed (probe only: each leg's gate on its logic pin) | load time -9.5 %, time -8.7 % | inverters kept: they put each leg's gate on the analog supply; driven from the logic's outputs, the digital supply's noise would reach VR through every leg that is on |
| each block added once more on its own nets (probe; 8 runs at once, so only the differences count) | load time an iteration 1.95 ms for the deck; a second divider adds 0.57 ms, a second detector (PFD, arbiter, retimer) 0.56, DCR 0.64, prescaler 0.13, ring 1.0 (0.39 of it the 30 plate resistors: ideal resistors in their place) | - |

Where the time goes (tt, 0.6 us probe): about 45 000 accepted points and 175 000 Newton iterations
a simulated microsecond; 70 % of the time is device load, 1.6 ms an iteration on an idle core for
~450 kit MOSFETs (each with five internal nodes: rbodymod = 1 and source and drain resistance;
2491 equations). The ring's 30 `res_xhigh_po` plate resistors (a behavioural body resistor and
two internal nodes each) take 0.46 ms of it (29 %); ideal 200 kohm resistors in their place run the
ring 1.8 % fast (their substrate capacitance is gone), so they stay.

With the DCR of design review F1's fix (NAND-gated PROP legs: 2608 equations) and the logic with
back-to-back search windows, a 0.4 us probe takes 71 000 iterations (+2 % on the earlier DCR), the
same 18 000 accepted points. The CPU time of an iteration doubles when the machine is loaded (5 ms
against 2.5 ms for the same probe at load ~13 and ~9 on 8 cores): the bench's wall time follows the
machine. Estimate on an idle core: 175 000 iterations a microsecond x 1.6 ms, plus factor and solve,
about 5.5 min a simulated microsecond; a tt run (lock ~9 us by the model, then 5.2 us) about 75
minutes. Seen at load ~13: 26 to 29 minutes a simulated microsecond. The architecture's 30 minutes
a corner is not reached (signoff/pending, loop_bench_time).

What bounds the deck's time (third round of probes, on the same 0.5 us probe): the
Newton iterations are the circuit's, about 180 000 a simulated microsecond whatever the step
control (a larger step takes more iterations a point, a looser truncation tolerance changes no
point); 70 % of each iteration is the kit's BSIM4 load of ~450 MOSFETs, spread over every block
(above: no block is more than a quarter of it, and an idle block costs about what an active one
does: the detector, idle between reference edges, costs as much as the divider); factor and solve
are 15 %. Every removal the probes show, together (the 30 plate resistors replaced by ideal ones,
which the ring's accuracy forbids, and the DCR's code inverters), takes 27 % off. At 1.6 ms an
iteration on an idle core, x 0.73, a cold start to lock at N = 16 (~9 us, the architecture's own
cold-lock budget is 9.0) and 5 us locked (design review F3) need at least 14 us x 180 000 x 1.17 ms
= 49 minutes on an idle core, and each ngspice run is one thread (the project's rule). Under the
load of a sign-off run the time of an iteration grows 1.8 to 3 times (seen: 2.8 ms at 8 processes,
3.5 to 5 ms at 7 to 13). The 30 minutes a corner of design review F4 cannot be reached by this
deck on this machine; the runs by hand (below) give the figures that CI cannot.

## The transistor run

The transistor run is the second of the two runs that judge the closed loop: every analog block in
transistors and the real RTL co-simulated, as in `benches/loop.sp`, but started in lock by its
initial state rather than by a reset and a wake. `benches/transistor_run.py` builds it at one
corner from a VCD snapshot of `secal_logic` taken while locked (the settling run's, with its step
file for the codes; without them, one the model makes from the corner's oscillator and DCR
records by `benches/model_snapshot.sv`).

The start is built in four steps.

1. The snapshot's registers become assignments (`benches/rtl_state.py`) that the wrapper
   (`benches/loop_cosim.sv`, compiled with `SECAL_PRESET`) runs at time zero, with `rst_n` tied
   high. Every register is set, the integrator, the ALGC, the ΔΣ and the sequencer's arrays
   included.
2. The snapshot's word places the transistor ring near, not at, 800 MHz (the model's table is
   interpolated between measured codes, and the ring's frequency in this deck depends on its time
   points). Two open-loop runs of `benches/lock_start.sp`, at the snapshot's code and 8 LSB above,
   give the ring's frequency and fine gain there, and the word is moved to the code whose mean
   frequency is N x 50 MHz in every register that holds it (integrator, both sides of the code
   crossing, the code on the legs).
3. A third open-loop run at the new code starts the ring from RUN, the prescaler and the divider
   from their resets (PSC_RSTB 2.5 ns before SYNC, so that PSC is low for about 4 ns before each
   FB rise), with the PFD held in reset so that it is idle, and the arbiter's latch holding the
   snapshot's last decision. Where its frequency shows the word more than a quarter LSB off, by
   the slope through both codes, the word moves once more and the run is repeated. Its first instant after 50 ns where FCLK has fallen and FCLK, PSC and REF are low,
   at least 2 ns before the next FB rise, becomes the locked run's time zero. Every node is held
   at its value there through the operating point (`.ic`, so each device's internal nodes start
   consistent), and the same run continued predicts the first FB rise.
4. The reference's first edge is placed so that the buffered REF rises at that FB rise minus the
   intended phase error. d_cosim gives every output as 0 at the operating point and until its
   first output event, 1 ns after time zero, so the wrapper inverts each output whose value in
   lock is 1 and the run's bridge for that pin inverts it back (`OUT_MASK`); the pins hold the
   lock codes from the first instant.

The open-loop runs carry the logic's input bridges, whose forced time points after every edge
make the ring run about 0.1 % faster than the step control alone. Both decks of the transistor run
use reltol 5e-4 where the cold start has 2e-3: at 2e-3 the ring at a fixed code wanders by about
±0.06 % from one FB period to the next, eight times the settled proportional step, so the settled
loop cannot hold its phase; at 5e-4 the wander is ±0.014 %, for about twice the iterations. The phase error is FB's rise
minus the buffered REF's rise, so a positive error is FB late, and its correction speeds the ring
up.

Two locked runs start from the same state with a phase error of +60 ps and -60 ps. The value is
outside the detector's 3σ offset (40 ps) and the prediction's error with room to spare, so every
first decision has a known sign, and 40 ps inside the ±100 ps of lock, so the start is a locked
state. At tt the +60 ps run goes on for 1 us more, at ss and ff for 0.6 us more, so that the ALGC
raises the gain while the sign holds and the ring's answer to the proportional code stands clear
of its numerical wander.

| figure | definition |
|---|---|
| `count_errors` | FB periods, over the ten REF cycles after the first comparison of each run, whose count of CK rises between successive FCLK rises is not N |
| `wrong_sign` | comparisons of those cycles with a link of the wrong sign: the detector (BBUP at the next FCLK fall against the edge order, where \|pe\| > 5 ps), the retimer (SGN as the logic takes it against BBUP), the logic (the integrator's move against SGN, where the integral path alone writes it) and the ring (below) |
| ring link | in the open loop at the lock code with a PROP word of 1024 (64 LSB), the ring must run faster with the arbiter's latch up than down, by at least 1 MHz (else `wrong_sign` is not judged and the run fails); and every FB period of both locked runs is fitted as f = a + K·x + c·p, x the period's mean fine code with its dither (from the DITH pin) and p its mean BBUP·P/16 (LSB), where c must be positive if it is resolved (two standard errors from zero, and moving the ring by four times the fit's residual rms over p's range) |
| `power_mw` | mean VDDA power of every analog block from the first comparison to the end of the long run |
| `locked_pe_ps` | the largest \|phase error\| over the long run |

The open-loop step carries the ring link because at the settled gain the proportional code is
1/16 to 1/8 LSB, within the ring's numerical wander from period to period (a 5 ps step halves the
CK period's spread but not the 16-cycle one), so the locked runs do not always resolve it: at ss
the ten-cycle fit read -4.7 ± 2.0 MHz a LSB from a single slow period after BBUP's first rise,
0.3 MHz over p's range against 0.27 MHz of residual. Where the gain rises in the longer run the
fit resolves and is kept as a second check.

The measures are tested in `tests/test_transistor_run.py` on made-up edges and on the tt run's
records (`tests/cases/transistor_run_tt.json`), with copies in which the detector, the
BBUP-to-DCR path or the logic is reversed.

### Results

Each corner ran once by `python3 benches/transistor_run.py --corner C --dir build/trun_C --osc
osc_loop.json --dcr dcr_loop.json`, with CI's sign-off header, leaf cells (the drawn ring
extracted) and loop records of commit 5b29e44 through `SIGNOFF_HEADER` and `SIGNOFF_NETLIST`. The
logic's state is the model's own snapshot (cold start at N = 16 on that corner's table, 4 us after
lock), not the settling run's. CPU is ngspice's analysis time, every run of the corner, on a
shared machine.

| corner | count_errors | wrong_sign | PROP step, open loop (MHz) | ring fit, locked (MHz a LSB) | first FB rise from prediction (ps) | word moved (LSB) | power_mw | locked_pe_ps | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | +29.3 | +0.445 | +0.78, +0.46 | -3.52 | 3.18 | 74.3 over 1.22 us | 463 |
| ss | 0 | 0 | +53.3 | +0.926 | +5.83, +5.67 | -3.97 | | | 319 |
| ff | 0 | 0 | +47.5 | not resolved | +3.58, +3.63 | -1.83 | | | 438 |

The locked run at tt costs about 360 000 Newton iterations a simulated microsecond at reltol 5e-4
(440 399 for 1.23 us). At ss the +60 ps run held between +80 and +101 ps for 25 cycles before the
gain rose and took the phase to zero; the ALGC leaves the gain at its floor for 8 (tt) to 16 (ss)
cycles of one sign.

![transistor run at tt](img/transistor_run_tt.png)

`python3 benches/plot_trun.py build/trun_tt/tt --out docs/img/transistor_run_tt.png`

## The settling run

`benches/settling.sp` is the closed loop with a behavioural ring and divider and every other
analog block in transistors: refbuf, the detector (PFD, arbiter, retimer) and the DCR from the leaf
cells. The loop logic runs in Icarus through `benches/settling_cosim.sv`, which also makes the
50 MHz reference (edges at exact times through a 200 ps `dac_bridge` and the 1 kohm source of
`benches/loop.sp`), counts CK for the behavioural divider, runs the prescaler model
(`model/prescaler.sv`) for PSC and sequences the phase steps. `benches/settling.py` writes the top
deck (header, leaf cells, the ring model `settling_ring.spice`, the run's `settling_run.spice`,
then `benches/settling.sp`), runs it and writes `steps.json`. Its docstring defines every file
and field.

The ring is fitted at the corner by `benches/measure/ringvr.py`: the ring cell in transistors, CK
loaded as `osc.py` loads it, on an ideal VR source stepped through VR / VDD = 0.80 to 1.00 in eight
plateaus (2 ns to settle, then eight cycles or more), one deck for each of bands 0 to 14 with the vernier on and with its 16 sub-units off
(the latter of band 14 is band 15). Frequency and VR current are cubics in VR for each of these 30
states. In the deck the period is interpolated linearly in the vernier between the two states of
the band (the period is linear in the capacitance switched off), and the band's thermometer pins
select the state. The capacitance on VR beside the fitted current is found from two decks of the
transistor DCR with the behavioural ring (0.3 and 2 pF), so that a 16-code fine step gives
`osc.tau_job`'s VR time constant measured on transistors. The divider's CK-to-FCLK delay and FCLK
edge come from `div.py`'s deck at 0.8 GHz, N = 16.

| node or source | behaviour |
|---|---|
| `fr` | f in GHz from V(VR), the band pins and the vernier pins; 0 while RUN or DCR_EN is low |
| `ph`, `cyc` | the ring's phase: f integrated on 1 nF (1 mV a cycle), and in cycles from 0.75 |
| VR load | the fitted current and the fitted capacitance |
| `ck_a` | sin(2 pi cyc), into an `adc_bridge`: CK in the wrapper, whose edge may lag by a time step |
| FCLK | (VDD/2)(1 + tanh(K sin(2 pi (cyc - f tpd - div_ph) / N))) while `div_en` is high, through 300 ohm into the PFD, the retimer and the logic's pin load |

The wrapper's divider takes `div_ph` = (CK rises so far) mod N when SYNC rises and raises `div_en`
N/2 + 1 CK rises later, in FCLK's first low half, so FCLK first rises N CK cycles after SYNC, as
`model/divider.sv` does. N must stay constant through a run (the host port is idle).

After the lock pin rises, the wrapper holds until the pin has been up and its own phase error
(the logic's FCLK against the buffered REF) within 100 ps for 5.2 us, takes the sign pattern's
period from the detector's last 64 signs, and then applies a 200 ps reference step at each state
of the pattern, one after another. The logic's state is dumped to `settling_state.vcd` at the end
of the hold and right before each step, for `benches/rtl_state.py`.

A locked sign pattern with no period up to 32 cycles (as at tt, where the dither and the integrator
keep it irregular at the settled gain) gives eight steps at any cycle that meets the other
conditions, each recorded with `matched` 0.

![settling run at tt](img/settling_tt.png)

The figure is made by `python3 benches/settling.py --corner tt --dir build/settle/run5 --plot
docs/img/settling_tt.png` from the run `python3 benches/settling.py --corner tt --dir
build/settle/run5 --fit build/settle/ringvr_tt.json`, on signoff's tt header and cells.

Runs by hand on signoff's header and cells of each corner (the drawn ring extracted), the fit
measured first by `benches/measure/ringvr.py` (its ring decks at 1/50 of the period at three times
the floor frequency; the current code uses five times):

| corner | lock_us | held_us | gain word | pe rms / peak (ps) | to 50 % (ns) | to 10 % (ns) | fit check (% of f) | CPU (s), simulated (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.345 | 5.24 | 32 | 4.8 / 32.6 | 555 (442 to 660) | 897 (655 to 1272) | -0.053 to +0.008 | 1164, 36.0 |
| ss | 7.945 | 5.22 | 32 | 7.6 / 47.3 | 551 (504 to 599) | 1027 (659 to 1309) | -0.032 to +0.054 | 1038, 39.4 |
| ff | 7.305 | 5.22 | 45 | 6.4 / 36.2 | 544 (441 to 624) | 1080 (602 to 1274) | -0.109 to -0.063 | 952, 32.1 |

The phase error and the gain word are over the held span, from lock by the definition to the end
of the hold. Step times are the mean over the eight steps (range in parentheses). At every corner
the locked sign pattern had no period up to 32 cycles, so the steps are at any cycle. The fit
check compares the transistor DCR with the behavioural ring against the transistor DCR and ring
(`osc.point`) at the same step, near 800 MHz at tt and ff and at 540 to 620 MHz at ss (bands 11
and 12, before the check's codes followed the band nearest 800 MHz). At ff the fit ran 0.06 to 0.11 % slow, because its
ring decks had 46 points a cycle on the top plateaus; with the step of the current code the ff
check is -0.003 to +0.029 % (its ring decks took 1040 s on one process against 653 s). CPU time is ngspice's on a shared machine
(loaded by other runs); a 2 us probe of the cold start on a lightly loaded core took 47 s (2.6 us a
CPU minute; 156 631 iterations, 45 543 accepted points) at the 50 ps largest step, and 35 s with
100 ps (119 327 iterations), which was not kept.
