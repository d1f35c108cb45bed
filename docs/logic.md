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
- `sync2`: two-flop synchroniser for levels (standby request, restart, open loop, codes valid to
  FCLK; acknowledge, in-restart, lock, heartbeat to REF).
- `xing_word`: toggle-and-hold word crossing with acknowledge; the source takes a new word only
  when the last was acknowledged, so a word is never taken half-changed; an offered word that finds
  it busy is skipped (only latency). Used for: the DCO word {band, W 8.16, P} FCLK→PSC (one
  crossing, R4); search and monitor counts PSC→REF; the search result REF→FCLK; the window request
  FCLK→REF; the configuration (with N) REF→FCLK; the status snapshot FCLK→REF.

## FCLK
- `seq`: states RESET, SEARCH, CAPTURE, XFER, TRACK, FREEZE (standby), PULLIN. Owns the band
  register. Capture waits for the first sign change (≤ 64 cycles); XFER runs transfer windows of 32
  cycles (8 after a wake), again while the mean is over one LSB and over the window's resolution
  (≤ 8, ≤ 16 after a wake); TRACK keeps 32-cycle transfers until lock. Rail: I ≥ 247 or ≤ 8 moves
  one band and re-centres I by the measured band step, 64-cycle hold-off; at band 0 or 15 it
  raises the rail event instead, never wraps (R6). Loss of lock → CAPTURE. Standby: FREEZE holds I,
  ALGC and state, drops lock, acknowledges; release → PULLIN if codes valid (wake gain, I held 16
  cycles, then CAPTURE) else SEARCH (case 3). Heartbeat: a bit that toggles every 4 FCLK cycles.
- `band_search`: target T = 8N counts in 64 REF cycles. Windows: band 8; the end it points to; then
  false position on 1/count over x = band·B + (F − 128), which sets band and fine together; stop at
  \|c − T\|·50 < T; ≤ 5 windows (R5). B, the band step in fine LSBs, is measured from the first two
  windows against the nominal LSB 2^-(S+1). Preset of I: false position between the last two
  points (fine only), or the nominal step from the last count. Not bracketed: flag, park at that
  end, preset, go on. The code reaches PSC before the window starts: the request leaves FCLK only
  after the crossing took the new word, and `windows` waits 2 REF cycles more.
- `divu`: restoring divider, two quotient bits a cycle (14 bits in 7 cycles).
- `pi_filter`: P = g·2^(S−a+5) (= 2gαU·16) saturated at 1023, zero in search; I ← I + g·2^(S−b)
  LSB with 20 fraction bits, clamped to [0, 256); transfer: Σ e·P over 2^k cycles, I += Σ/(32·2^k).
  α and β never change.
- `algc`: y1 ← y1 + γ1(e − y1), y2 ← y2 + γ2(e·|y1| − y2) in Q2.20; g = max(g_min, |y2|) in Q1.15.
  The second stage is fed through the sign (the paper's multiplier), which keeps the sign's phase;
  for alternating signs |y2| → γ1γ2/((2−γ1)(2−γ2)) (unit test). Init and wake loads take the sign
  of e.
- `lock_detect`: lock after a block of 16 cycles with |y| ≤ 2^-5 in which ≥ 3/4 change sign; loss
  after 8 cycles of |y| > 2^-2. Also counts RUP − RDN over 256-cycle blocks for the monitor.

## PSC
- `psc_count`: two channels, each counting PSC edges between boundary toggles from REF (through
  `sync2`: both ends move by the same two edges, so a count is true ±1).
- `dco_code`: W − P/32 (so the BBUP step is ±P/32 about W), saturated at 0; integer → FINE_T
  (thermometer of 16s) and FINE_B, fraction → `dsm`; band → BAND_T; P → PROP. Every output is a PSC
  flop: all DCR inputs change on one PSC edge (R4). Reset code band 8, F 128, P 0.
- `dsm`: first-order accumulator of the 16-bit fraction, carry → DITH.

## REF
- `regs`: host port and registers; N write handshake (R11); sticky flags.
- `wake`: cold start and wake: DCR_EN, 3 REF cycles, RUN, prescaler RSTB, then SYNC and PFD RSTB
  on one REF edge; standby: request → wait for `seq`'s acknowledge (≤ 64 cycles, else time-out flag
  and codes invalid) → SYNC and PFD RSTB low → prescaler RSTB → RUN → DCR_EN (R8). The request to
  `seq` stays high until SYNC rises again. Codes valid: set at lock, cleared by reset, restart, a
  write of N and an acknowledge time-out.
- `windows`: search window on request (2 settle cycles, 64 cycles, result or 0 with `stale` after
  32 cycles); monitor window every 256 cycles while running.
- `monitor`: frequency flag at \|count − 32N\| ≥ 2, armed at the first boundary ≥ 256 cycles after
  lock, a window compared only if it started armed, disarmed by standby, restart and N (R12); a
  window with no count within 32 cycles, or the FCLK heartbeat missing for 32 cycles, raises the
  frequency flag and forces `lock` low (case 2); phase and gain flags from the FCLK snapshot.
- `lock` pin = lock from `seq` ∧ running ∧ no forced low ∧ no restart.

## Not built
- Case 4 of the second review (a band move while locked in sub-steps of a few LSB, offsetting the
  fine code and letting the loop settle after each): a rail move is one band step with I
  re-centred by the measured band step in the same word.
- Unit benches of `regs`, `wake`, `monitor`, `band_search` and `psc_count` on their own: they are
  exercised only through the closed-loop scenarios.
