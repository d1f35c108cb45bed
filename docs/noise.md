# Noise: the ring's jitter, the budget and the model's jitter

Rows (specification, at ss only): `jitter_budget` (`blocks.rj_budget_ps` ≤ 15 ps, from
`model/budget.py`, an estimate) and `jitter_model`, `jitter_stretch` (`blocks.rj_model_ps` ≤ 15,
stretch ≤ 12, the model locked at 800 MHz, N = 16, with the measured noise as seeded sequences),
both integrated from 10 kHz to 25 MHz. `benches/measure/noise.py` measures the sources in
transistors; `benches/secal.py blocks` runs it beside osc, det and div, puts its `jit_ps` and
`rw_fs` into the oscillator record that the model reads, runs the model, then the budget.

## What the bench measures

| step | how | why this way |
|---|---|---|
| the 800 MHz point | the ring on the DCR as in the loop (ammeter between them), 50 steps a cycle: band 15 and band 0 at code 128 give the band (the period is linear in the band), codes 96 and 160 of that band give the code, then the code and code + 8 are measured | the bench shares no result with osc.py; the two last points also give the ring's gain on VR (`kvr_mhz_v`), its small-signal load on VR (`g_ring_ms`) and the fine gain there (`kf_pct`, so K_T) |
| impulse sensitivity | one transient, trap, 200 steps a cycle, 32 triangular charge kicks of 1 fC (about 1 % of a stage node's swing charge), 3 cycles apart, alternately on p0 and n0, stepping through the cycle; the same deck with zero kicks (the same break points, so the same time steps up to the first kick) is the reference. h(phase) = the shift of p3 − n3's crossing before the next kick, minus the shift before this kick, over the charge (s/C) | the other six stage nodes take h of p0 or n0 delayed by their measured crossing phase (identical stages; n0 measured, not assumed, checks the symmetry) |
| the ring's noise sources | at each kick's bias point (every stage node and VR held at the reference run's voltages), `.noise` of each stage node's short-circuit current (a 0 V source holding the node, read through a 1 Ω CCVS), default solver (KLU breaks `.noise`): white density at 100 MHz, 1/f density at 1 kHz | the cyclostationary noise is the bias points' noise, weighted by h at the same phase |
| DCR and PROP legs | `.noise` of v(VR) at the lock code with BBUP high and the PROP word of g_min (P = 2), the ring replaced by its measured noiseless load (a G source of dI/dVR and a DC current source) | the legs' thermal and 1/f noise, filtered by the decap and the ring's load, as the loop's VR sees it |
| reference buffer, detector | one chain IN → refbuf → PFD → arbiter, IN with 2 ns edges (the slowest the refbuf row allows), FB 300 ps after REF; 16 edges, trap at 3 ps, one kick of 0.05 fC an edge at offsets across each node's transition, timed at the arbiter's n1 (the decision node); `.noise` at each kick's bias point (every node of the chain held) | the same edge-sensitivity method as the ring: the jitter of the decision against REF's edge |

Formulas (S one-sided, A²/Hz; h in s/C; T the period):

- white period jitter of the ring: σ² = Σ_nodes ∫_T h(t)² S_w(t)/2 dt;
- flicker FM: each node's 1/f current K(t)/f moves the edge time at dx/dt = i_slow · (1/T)∫ h √K dt,
  so S_x(f) = c/f³ with c = Σ_nodes ((1/T)∫ h √K dt)² / (4π²) (the devices of one node taken as one
  source modulated by √K(t): an estimate);
- the DCR: S_f = kvr² S_v(f) gives white FM σ² = kvr² S_v,white / (2 f0³) and flicker
  c = kvr² K_v / (4π² f0²);
- phase noise: L(f) = f0³ σ²/f² + (2π f0)² c / (2 f³);
- edge jitter of refbuf and detector: σ² = Σ_nodes ∫ h(τ)² S_w(τ)/2 dτ over the edge, plus the
  1/f part a² ln(25 MHz/10 kHz), a = ∫ h √K dτ; the detector figure is √2 × (one PFD side and
  one arbiter input), the two sides being alike.

### The model's seeded sequences

`model/osc.sv` draws, a period, white jitter `jit_ps` and a random-walk step `rw_fs` of the
period (a 1/f⁴ phase noise; the model has no 1/f³ source). `jit_ps` = √(σ_ring² + σ_DCR²).
`rw_fs` is the step whose phase noise, through a second-order high-pass at 5 MHz, integrates over
10 kHz to 25 MHz to the same jitter as the measured flicker FM. 5 MHz is the specification's
largest bandwidth: at any bandwidth below it the random walk gives more jitter than the flicker it
stands for (its slope is steeper), so the model is not kinder than the ring. The reference
buffer's and the detector's noise are not in the model's sequences (the detector model has no
jitter input); the budget carries them.

## The budget (`model/budget.py`)

| term | from | figure |
|---|---|---|
| ring | σ_ring and c_ring as L(f), high-passed by f²/(f² + f_bw²) at the model's measured bandwidth (first order: the proportional path; the integral path only adds suppression, so this is the larger figure) | 1.16 |
| DCR and PROP legs | the same, from v(VR) | 0.21 |
| limit cycle | (1+D)/√3 · N·g·α·U·K_T, D = 0.2, g the model's settled gain (`gain_settled`), K_T at the 800 MHz point | 3.48 (g = 0.0169, not g_min) |
| delta-sigma | 8 K_T/√12 (not loop-shaped) | 1.34 (K_T = 0.58 ps) |
| reference buffer and detector | the chain's figures; the reference source is taken as ideal (the specification gives it no noise; `--ref-src-ps`) | 0.78 (refbuf 0.63, detector 0.47; the refbuf before its m = 6 change: with today's, 0.25 ps at ss, this term would be 0.53 and the RSS about 3.95 ps, by hand: the budget was not rerun) |
| **rj_budget_ps** | RSS, an estimate | **3.99** |

Architecture budget: ring 8, limit cycle 1, ΔΣ 3, DCR and PROP legs 3, reference and detector 2:
9.3 ps.

## Figures at ss (1.71 V, 125 °C, high R and C)

Run: `python3 benches/secal.py blocks --corner ss --jobs 2` (design-time header; folder
`build/secal/ss`), 15:18 to 15:48 UTC on a shared machine (load 11 to 17 on 8 cores).

| figure | value | note |
|---|---|---|
| 800 MHz point | band 14, code 171: 798.7 MHz | VR 1.573 V (0.92 VDD), ring current from VR 0.98 mA |
| kvr, g_ring, K_f | 1028 MHz/V, 2.04 mS, 0.046 % of f a code | K_T = 0.58 ps a code |
| impulse sensitivity | peak 0.82 ps/fC; 32 kicks; reference and kicked runs equal to 0 fs before the first kick; the crossings before each next kick agree within 41 fs (of shifts up to 822 fs) | n0's h equals p0's half a cycle on (−0.81 at p0's phase 0.06, −0.82 at n0's 0.57) |
| stage node noise | white 3 to 9 × 10⁻²³ A²/Hz over the cycle (≈ 4kT·γ·g_m of the conducting device); 1/f at 1 kHz up to 8 × 10⁻¹⁹ A²/Hz while a node switches | |
| ring | white period jitter 0.231 ps rms; L(1 MHz) = −104.7 dBc/Hz; flicker corner 238 kHz | FOM ≈ −161 dBc/Hz (1.54 mW from VR) |
| DCR and PROP legs | v(VR) 1.49 nV/√Hz white (5.3 at 1 kHz), pole 200 MHz; 0.048 ps a period | |
| model sequences | `jit_ps` = 0.236, `rw_fs` = 2.33 | |
| refbuf, PFD side, arbiter input | 0.63, 0.30, 0.15 ps rms; detector 0.47 | refbuf with 2 ns input edges, the m = 1 cell of that run (today's: 0.25 ps, below) |
| noise bench time | 368 s with 2 jobs in that run (impulse transients 116 s); 312 s with the chain at 3 ps steps and 16 edges (committed settings) | the standalone rerun gives refbuf 0.62, PFD 0.29, arbiter 0.14, detector 0.45 ps (within 4 % of the finer chain), and the budget 3.99 ps again |
| **rj_model_ps** | **4.48 ps** (≤ 15, stretch ≤ 12: met) | model, N = 16, 200 µs, seed 1; settled gain 0.0169, phase error 5.2 ps rms |
| **rj_budget_ps** | **3.99 ps** (≤ 15: met) | model's bandwidth 3.03 MHz and settled gain |

Every corner, standalone, with today's refbuf (m = 6; commit 83b9797): `python3
benches/measure/noise.py --corner C --jobs 2 --workdir build/refbuf/C`, one corner after another,
20:58 to 21:17 UTC on the shared machine (rows not judged there). The ring's, the DCR's and the sequences'
figures equal the earlier standalone runs' to the digits shown (the same ring); only the chain changed.

| corner | point | ring σ a period | L(1 MHz) | flicker corner | DCR σ | jit_ps, rw_fs | refbuf, detector | time |
|---|---|---|---|---|---|---|---|---|
| ss | band 14, code 171, 798.7 MHz | 0.231 ps | −104.7 dBc/Hz | 238 kHz | 0.048 ps | 0.236, 2.33 | 0.255, 0.462 ps | 221 s |
| tt | band 12, code 75, 800.0 MHz | 0.205 ps | −106.3 dBc/Hz | 80 kHz | 0.045 ps | 0.210, 1.21 | 0.215, 0.305 ps | 222 s |
| ff | band 8, code 103, 800.8 MHz | 0.189 ps | −107.0 dBc/Hz | 98 kHz | 0.029 ps | 0.191, 1.22 | 0.215, 0.246 ps | 228 s |

With the m = 1 refbuf the same bench gave refbuf 0.62 / 0.57 / 0.48 ps and detector 0.45 / 0.31 /
0.24 ps (ss / tt / ff, the runs quoted above, 212 to 400 s).

![phase noise by source at ss](img/phase_noise_ss.png)

`python3 model/plot_noise.py --noise build/secal/ss/noise.json --model
build/secal/ss/model/figures.json --out docs/img/phase_noise_ss.png` (matplotlib, installed with
pip; CI does not draw it).

The model's jitter at ss against its noise sources (`python3 model/run.py --osc
build/secal/ss/osc.json --det build/secal/ss/det.json --corner ss --scenarios jitter` with
`--seed`, `--jit-ps`, `--rw-fs` as below; N = 16, 200 µs):

| sources | rj_model_ps | settled gain | phase error rms |
|---|---|---|---|
| measured (jit 0.236 ps, rw 2.33 fs), seeds 1, 2, 3 | 4.48, 4.96, 5.97 | 0.0169, 0.0176, 0.0199 | 5.2, 6.1, 6.6 ps |
| none (noise-free) | 0.88 | 0.00195 (g_min) | 1.1 ps |
| twice the measured (0.471 ps, 4.65 fs) | 9.63 | 0.0322 | 11.0 ps |

### Reading

- The ring is far inside its budget (1.2 ps of 8): no change to the ring is proposed.
- The ring's noise matters through the gain controller more than directly: noise-free, the ALGC
  settles at g_min and the model gives 0.88 ps; with the measured noise the signs come in runs,
  the gain settles 8.7 times higher and the jitter is 4.5 to 6 ps; twice the noise gives 9.6 ps.
  The margin to 15 ps (12 stretch) holds for up to about twice the measured ring noise; the drawn,
  extracted ring must be measured again (its nodes carry other capacitance).
- The limit cycle, not the ring, is the largest term: the ALGC settles at g = 0.0169 (about
  2^-5.9), 8.7 times g_min, so σ_LC = 3.5 ps against the architecture's 1 ps at g_min. The model's
  own loop gain there is G = 0.77 (R9 asks G ≤ 0.4 at D = 0 for ≤ 1 dB of peaking; the model shows
  0.9 to 2.2 dB of peaking over N). With the ring's noise as measured the signs come in runs and
  the gain settles high, as design review R2 foresaw; γ1, γ2 and g_min are to be set in the model
  with this measured noise (R2's fix).
- The reference buffer adds 0.25 ps at ss, 0.21 at tt and 0.22 at ff with 2 ns input edges
  (architecture: ≤ 0.3 ps), from 0.62 / 0.57 / 0.48 ps with the m = 1 cell. On a slow edge its
  inner node xs (the input inverter's output, held by the weak latch) was the chain's most
  sensitive node (11.6 ps/fC at ss): of the m = 1 cell's 0.62 ps, xs gave 0.60 white and 0.10
  flicker, OUT 0.14 (the bench's chain decks run alone by a design-time script, the same decks
  and sums; not kept). The white noise of xs over its crossing gives σ² ≈ 2kTγ/(g_m s_in² t_c),
  with t_c ~ √(C_xs/g_m) the time xs takes to cross, so copies of the whole cell in parallel
  (g_m and C × m, t_c unchanged) divide σ² by m with the delay and hysteresis kept. m = 6: h at
  xs 1.84 ps/fC, xs 0.24 ps white and 0.045 flicker, OUT 0.06 (the same script) and the bench's
  0.255 ps at ss. Now the PFD's bu (7.8 ps/fC) is the chain's most sensitive node. With 100 ps
  edges (the loop bench's REF_IN) the buffer's figure would be far less; this bench does not run
  that case.

## Design review R2's test: `tests/faults/r2_clocked_prop.patch`

The patch (for `patch -p1`; its first lines say it is a deliberate test bug) moves the
proportional step back into the clocked path: `secal_logic` adds ±P/32 LSB to W on FCLK from the
retimed sign, so the step reaches the legs through the PSC crossing and the delta-sigma, and the
PROP word sent is 0 (BBUP's direct path carries nothing). Run by hand at ss on the blocks bench's
own ss records:

    mkdir -p build/r2 && cp -r rtl build/r2/ && patch -p1 -d build/r2 < tests/faults/r2_clocked_prop.patch
    python3 model/run.py --osc build/secal/ss/osc.json --det build/secal/ss/det.json --corner ss \
        --rtl build/r2/rtl --scenarios jitter --dir build/r2/model --jobs 2

| | rj_model_ps | what the run shows |
|---|---|---|
| design (blocks bench, ss) | 4.48 | locked, settled gain 0.0169, phase error 5.2 ps rms |
| with the patch | 1000 (the runner's figure for a run that never locks: no jitter is claimed) | never locked in 40 µs; from 20 to 40 µs (trace every 20 ns) the phase error is 439 ps rms and 1.45 ns peak, the gain word averages 0.36 and never falls below 0.047: the limit cycle R2 foresaw |

The row misses with the patch, so the test can judge; the sign-off entry is

    [[fault]]
    name = "r2_clocked_prop"
    patch = "tests/faults/r2_clocked_prop.patch"
    fails = "spec:jitter_model"

## Not measured

- The divider's, the prescaler's and the CK buffer's noise; the retimer (it carries a decision,
  not a time); supply and substrate noise; the ring's own current noise returned to it through
  the DCR's impedance.
- The PFD's dynamic node bu floats before REF's edge and keeps its full sensitivity (about
  7.5 ps/fC) from the start of its kick window, 0.25 ns before it moves: noise while it floats
  longer than that is not counted (its devices are off there, so their noise should be small, but
  this bench does not show it).
- Per-device flicker: the devices on one node are taken as one source modulated by √K(t).
- The reference source (no figure given).

## Commands

    python3 benches/measure/noise.py --corner ss --jobs 2          # record in build/noise/ss/noise.json
    python3 model/budget.py --noise build/noise/ss/noise.json --model build/secal/ss/model/figures.json
    python3 model/plot_noise.py --noise build/secal/ss/noise.json --model build/secal/ss/model/figures.json \
        --out docs/img/phase_noise_ss.png
