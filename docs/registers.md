# SECAL register map

Host port on REF (`rtl/regs.sv`): `paddr[3:0] psel penable pwrite pwdata[15:0] prdata[15:0]`, one
16-bit register an address. A write takes effect on the REF edge with `psel & penable & pwrite`, from the third REF rise after `rst_n` rises (`rst_sync` releases the register file on the second, so a write whose enable phase meets the first or second rise is lost);
`prdata` follows `paddr` combinationally. `irq` = any flag that is enabled in IRQ_EN. Unused bits
read 0. Shifts are powers of two: a value k means 2^-k.

| addr | name | access | bits (reset) |
|---|---|---|---|
| 0x0 | CTRL | RW | [0] standby request (ORed with the `stby` pin) (0); [1] restart: the sequencer held in restart while 1 (0); [2] open loop: I, ALGC, lock acquisition and sequencer state held; a locked loop's loss still drops `lock` and raises FLAGS[6], the filter stays held until the bit clears (0) |
| 0x1 | N | RW | [4:0] divide ratio (16). A write while the sequencer runs restarts it: restart is held until `seq` is in restart (or 32 REF cycles), N changes, restart is released and the search runs again (R11). A write while CTRL.restart is 1 takes effect at once. Clears codes valid and disarms the monitor. |
| 0x2 | FILT | RW | [3:0] α shift (4); [8:4] β shift (14); [12:9] S, U = 2^S·n LSB (9), n the fine-gain normalisation of the code, 1 to 5.5 (docs/logic.md, `pi_filter`): α·U·K_f is 4.4 to 6.6 % of f at every code up to 224 |
| 0x3 | ALGC | RW | [3:0] γ1 shift (4); [7:4] γ2 shift (4); [11:8] g_min shift (10); [15:12] wake gain shift (0) |
| 0x4 | LOCK | RW | [3:0] lock threshold shift, lock at y2 ≤ 2^-k (4); [7:4] loss gain shift k (2): loss after 8 cycles of y2 > 2^-k; the gain flag's threshold; [12:8] lock count, cycles (16): a block with no ALGC run and ≥ count/2 − count/8 sign changes; [15:13] loss run slope: run_len(N) = MON[13:8] + ((16 − N)·k)/2 (0) |
| 0x5 | MON | RW | [3:0] frequency threshold, flag at \|count − 32N\| ≥ k (2); [7:4] the vernier's swap residual 1 − ρ in 1/128 of a band unit (3: the drawn ring's tt ρ = 0.977), the first estimate of a swap's compensation in the walk, learnt after the first swap; [13:8] loss run length at N = 16 (44): while locked, a run of run_len(N) equal signs drops lock; a run whose first sign came with y2 ≥ 2^-5 or ≥ 2^-4 needs 3/4 or 1/2 of it (design review, F7 and F16) |
| 0x6 | MONP | RW | [9:0] phase threshold: \|RUP − RDN\| over 256 FCLK cycles ≥ k (128) |
| 0x7 | IRQ_EN | RW | [7:0] one enable a flag of 0x9 (0) |
| 0x8 | STATUS | RO | [3:0] sequencer state (0 reset, 1 search, 2 capture, 3 transfer, 4 track, 5 standby, 6 pull-in, 7 resync); [4] `lock` pin; [5] running; [6] codes valid (set by a lock or a preset; cleared by reset, restart, a write of N, an acknowledge time-out and a stale clock); [7] monitor armed; [10:8] wake state; [11] standby request to `seq`; [15:12] band |
| 0x9 | FLAGS | RW1C | sticky, write 1 to clear (F10): [0] frequency: \|count − 32N\| ≥ MON[3:0] over a 256-cycle window that began armed; [1] phase: \|RUP − RDN\| ≥ MONP over a 256-FCLK-cycle block that began armed; [2] gain: the block's peak gain word above 2^-LOCK[7:4] (the loss threshold), block begun armed; [3] fine rail at band 0 or 15; [4] search (not bracketed, or 5 windows with the fifth count outside 2 % of 8N); [5] acknowledge time-out (standby, or the forced reacquisition after a stale clock: the sequencer went through reset); [6] lock lost (the lock detector's loss while locked); [7] stale clock (the watchdog: no FCLK heartbeat for 16 REF cycles, or a monitor window with no PSC count) |
| 0xA | FINE | RO; W in restart | read: [7:0] fine code (I integer); [11:8] band; [14:12] search windows used. Write while CTRL.restart is 1: code preset, [11:8] band, [7:0] fine; sets codes valid, and the sequencer leaving restart pulls in on it without a search (F20). The preset reaches FCLK by the configuration word's crossing (`xing_word`), at worst 3 REF plus 6 FCLK cycles after the write, while restart's release crosses in one FCLK cycle or more: release CTRL.restart at least 3 REF plus 5 FCLK cycles after the FINE write (8 REF cycles with FCLK at 50 MHz, 16 with FCLK down to half of REF), or the pull-in runs on the reset band and fine code. Ignored outside restart |
| 0xB | GAIN | RO | gain word g, Q1.15 (0x8000 = 1) |
| 0xC | COUNT | RO | [10:0] last 256-REF-cycle PSC count (the monitor's sum of two halves) |
| 0xD | SEARCH | RO | [8:0] last 64-REF-cycle search count |
| 0xE | BSTEP | RO | [7:0] measured band step in units of L (2^-10 of f; 64 until measured); [12:8] the vernier v, 0 to 16 (sub-units off: BAND_V ones) |
| 0xF | PHASE | RO | RUP − RDN over the last 256 FCLK cycles, signed |

Status words come from FCLK by one toggle-and-hold snapshot (refreshed every few FCLK cycles) and
keep their last value in standby.

The ALGC and lock defaults (γ1 = γ2 = 2^-4, g_min = 2^-10, lock at y2 ≤ 2^-4) are set in the
model (docs/model.md). g_min is set for the jitter transfer with the ring's measured noise: with
U normalised (α_p 5 to 6.5 % of f) g_min = 2^-9 gave 5.04 MHz at ss (N = 16, limit 5), 2^-10 gives
2.3 to 2.9 MHz worst of N at tt, ss and ff; the PROP word at g_min is still at least 1 at every
code (n ≥ 1). γ1 and γ2 were set on synthetic tables with placeholder noise.
γ1 = 2^-5 lowers the noisy loop gain G from 0.47 to 0.42 but raises the jitter by ~20 %; γ2 =
2^-3 loses lock (docs/failures.md). The wake gain shift sets the pull-in gain after standby: 0
(g = 1) holds a 2 % drift; the transfer schedule then loads 2^-1 and 2^-3 whatever it was.

Loss of lock (F7, F16). The run length sits above the longest run of equal signs that the model
shows on a healthy locked loop: 41 cycles on the measured tt table with the budget's placeholder
ring noise, 40 on synthetic tables with twice it, 30 on the tt table without noise, at every N (the
noise's runs do not grow at small N, so the slope is 0; without noise the dither near 0 and 1 gives
22 at N = 10 and 8 at N = 16). Runs that began at a higher gain are shorter: longest 26 from 2^-5
and 3 from 2^-4 (with g_min at 2^-9; the octaves are fixed gains, so a lower g_min leaves them). The gain rule
(LOCK[7:4]) at 2^-2 also dropped one healthy loop in 137 runs (tt table, placeholder noise: g 0.31
with the phase within 77 ps, where the ring's fine gain is small); at 2^-1 it would miss swings of
up to 137 ps at g ~ 0.3 where the fine gain is large (F17: the swing at a given g follows K_f).

Stopped clock (F8, F20). The watchdog lives in `wake`, armed by its state (W_ON with SYNC up, from 4
REF cycles after SYNC rose) until standby or restart begins, apart from the monitor's arming. A
stale event raises FLAGS[7], clears codes valid, forces `lock` low and holds it low until a fresh
lock after a forced reacquisition: the sequencer is held in restart and searches; if it does not
report restart within 64 REF cycles (FCLK stopped) the FCLK domain is held in reset through a
stop and restart of the ring in the standby and wake orders (FLAGS[5]). A standby whose
acknowledge times out takes the same reset, so a sequencer that missed the standby cannot wake on
its old lock.

Vernier walk (F9, F19). The band moves while locked in sub-steps of one sixteenth of a band unit
(BAND_V) and swaps (b, 16) ↔ (b + 1, 0); STATUS[15:12] and FINE[11:8] give the band b, BSTEP[12:8]
the vernier v, so the oscillator's code is (b, v, F). The search and a host preset leave v = 0; a
code preset therefore names a band and a fine code at v = 0. MON[7:4] is used only until the first
swap of each direction has been learnt (docs/logic.md).
