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
