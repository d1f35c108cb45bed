# SECAL register map

Host port on REF (`rtl/regs.sv`): `paddr[3:0] psel penable pwrite pwdata[15:0] prdata[15:0]`, one
16-bit register an address. A write takes effect on the REF edge with `psel & penable & pwrite`;
`prdata` follows `paddr` combinationally. `irq` = any flag that is enabled in IRQ_EN. Unused bits
read 0. Shifts are powers of two: a value k means 2^-k.

| addr | name | access | bits (reset) |
|---|---|---|---|
| 0x0 | CTRL | RW | [0] standby request (ORed with the `stby` pin) (0); [1] restart: the sequencer held in restart while 1 (0); [2] open loop: I, ALGC, lock detector and sequencer state held (0) |
| 0x1 | N | RW | [4:0] divide ratio (16). A write while the sequencer runs restarts it: restart is held until `seq` is in restart (or 32 REF cycles), N changes, restart is released and the search runs again (R11). A write while CTRL.restart is 1 takes effect at once. Clears codes valid and disarms the monitor. |
| 0x2 | FILT | RW | [3:0] α shift (4); [8:4] β shift (14); [12:9] S, U = 2^S LSB (9) |
| 0x3 | ALGC | RW | [3:0] γ1 shift (4); [7:4] γ2 shift (4); [11:8] g_min shift (9); [15:12] wake gain shift (0) |
| 0x4 | LOCK | RW | [3:0] lock threshold shift, lock at y2 ≤ 2^-k (4); [7:4] loss threshold shift, loss after 8 cycles of y2 > 2^-k (2); [12:8] lock count, cycles (16): a block with no ALGC run and ≥ count/2 − count/8 sign changes |
| 0x5 | MON | RW | [3:0] frequency threshold, flag at \|count − 32N\| ≥ k (2); [7:4] gain flag above 2^-k (3) |
| 0x6 | MONP | RW | [9:0] phase threshold: \|RUP − RDN\| over 256 FCLK cycles ≥ k (128) |
| 0x7 | IRQ_EN | RW | [5:0] one enable a flag of 0x9 (0) |
| 0x8 | STATUS | RO | [3:0] sequencer state (0 reset, 1 search, 2 capture, 3 transfer, 4 track, 5 standby, 6 pull-in, 7 resync); [4] `lock` pin; [5] running; [6] codes valid; [7] monitor armed; [10:8] wake state; [11] standby request to `seq`; [15:12] band |
| 0x9 | FLAGS | RW1C | sticky, write 1 to clear: [0] frequency (monitor count, stale count, FCLK heartbeat lost); [1] phase; [2] gain; [3] fine rail at band 0 or 15; [4] search (not bracketed, or 5 windows without reaching 2 %); [5] standby acknowledge time-out |
| 0xA | FINE | RO | [7:0] fine code (I integer); [11:8] band; [14:12] search windows used |
| 0xB | GAIN | RO | gain word g, Q1.15 (0x8000 = 1) |
| 0xC | COUNT | RO | [10:0] last 256-REF-cycle PSC count (the monitor's sum of two halves) |
| 0xD | SEARCH | RO | [8:0] last 64-REF-cycle search count |
| 0xE | BSTEP | RO | [7:0] measured band step in fine LSBs (64 until measured) |
| 0xF | PHASE | RO | RUP − RDN over the last 256 FCLK cycles, signed |

Status words come from FCLK by one toggle-and-hold snapshot (refreshed every few FCLK cycles) and
keep their last value in standby.

The ALGC and lock defaults (γ1 = γ2 = 2^-4, g_min = 2^-9, lock at y2 ≤ 2^-4) are set in the
model (docs/model.md) on synthetic tables drawn inside the transistor ring's expected range, with
and without placeholder ring noise; they are to be checked again with the measured ring noise.
γ1 = 2^-5 lowers the noisy loop gain G from 0.47 to 0.42 but raises the jitter by ~20 %; γ2 =
2^-3 loses lock (docs/failures.md). The wake gain shift sets the pull-in gain after standby: 0
(g = 1) holds a 2 % drift; the transfer schedule then loads 2^-2 and 2^-4 whatever it was.
