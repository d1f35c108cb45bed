# Divider and prescaler

`cells/divider.spice` (95 MOSFETs) and `cells/prescaler.spice` (32 MOSFETs); bench
`benches/measure/div.py`. Failed attempts are in `docs/failures.md`.

## Divider: topology

FCLK has period N CK cycles and is high for M = ⌊N/2⌋. The period is two halves, high (M CK)
and low (M + N0 CK). Each half counts K cycles of a dual-modulus ÷2/÷3 stage (output P).
K = 2 for N = 10, 11 and K = 3 for N = 12..16. A cycle is ÷3 as follows:

| cycle of the half | ÷3 when | decode |
|---|---|---|
| a (first) | N0 in the low half; N4 in both | j1 |
| b (second) | N1 in both; N4 in both | j2 |

So high = 2K + N1 + 2·N4 = M and low = M + N0 for every N from 10 to 16 (N = 16: 3 + 3 + 2). Every
control is a raw bit of N: no adder and no comparator.

```
CK ─┬─[fa]─q1─[inv]─pb─[inv]─p ─┬─[j1: TSPC, j1+ = NOT(j1 + (N2+N4) j2)]─ j1 ─[j2: C2MOS]─ j2
    │   ▲  z                     │        └─ y1 (stage-2 node, falls at the start of a half)
    ├─[fb]┘  z+ = q1·MC          │                 └─[G: negative-edge TSPC ÷2]─ G (1 = low half)
    │    ▲ mcb = NOT(j1(N0 G + N4) + j2(N1 + N4))  (static AOI at P rate)
    └─[retimer: TSPC, FCLK+ = NOR(G, ab)]─ FCLK          ab: armed node (SYNC)
```

- **fa, fb** form the ÷2/3. They are TSPC flops on CK: q1+ = NOR(q1, z, syncb),
  z+ = NOT(pb·SYNC + mcb) = q1·MC. MC is sampled one CK after P rises.
- **j1, j2** are a Johnson-type counter on P: ÷2 gives states 10, 01 and ÷3 gives 10, 01, 00. j1 is
  high only in cycle a and j2 only in cycle b, so one literal decodes each cycle. K comes from
  N2 + N4.
- **G** is a negative-edge TSPC ÷2. Its clock is y1, the precharged stage-2 node of j1, which falls
  one gate after P only at the start of a half. This keeps G one gate behind j1; the first cut
  rippled j1 → inverter → C2MOS and was too slow (failures.md).
- **retimer**: a CK-clocked TSPC flop. FCLK+ = NOR(G, ab), so both FCLK edges come from CK, one CK
  after the P edge that starts a half. FCLK is low-jitter relative to CK.
- **SYNC low** does four things:
  - fa is cleared synchronously and fb loads MC (CK must run ≥ 2 cycles while SYNC is low).
  - P stops low.
  - j1 = 1, j2 = 0 and G = 0 are forced on nodes that float while P is low, so the devices do not
    fight.
  - ab is precharged high, which gates FCLK low. The first half after SYNC rises is a high half
    with FCLK held low. G discharges ab in the next (low) half; from then on G or FCLK keep ab low
    (a weak, long device that SYNC's pull-up overpowers).

### Start timing (definition)

CK edge 1 is the first CK rising edge that comes at least t_su after SYNC crosses VDD/2. The gated
half counts as having begun on "edge −1", so the first low half starts on edge M − 1 and the next
high half on edge N − 1. **FCLK rises tcq after edge N**, falls on edge N + M, rises on edge 2N,
and so on. If SYNC comes within t_su of an edge, the first rise is on edge N or N + 1, and the
divider runs correctly either way (swept below). N is read continuously and must be static while
running.

### Sizes and why

- **CK-rate flops (fa, fb, retimer).**
  - The clocked PMOS is next to the dynamic node in every stage 1 (charge sharing,
    failures.md).
  - fa's 4-high PMOS stack (z, q1, syncb, CK) is 1.26 µm, because it must precharge within half a
    CK. syncb sits below z and q1, which are low in reset, to shorten the SYNC setup.
  - Stage-2 NMOS 0.84 µm, stage-3 PMOS 1.26 µm.
- **Retimer.**
  - Stage 2 is strong (NMOS 1.26 µm) against a stage 3 NMOS of 1 µm. This keeps the 9T TSPC
    output dip small while FCLK stays high across CK edges (0.11–0.12 V).
  - The stage-3 PMOS is 2 µm for FCLK's ~10 fF (PFD FB, retimer strobe, logic pin).
- **P-rate devices** are 0.42–0.84 µm. The G stage-3 PMOS pair is 1.1 µm, so G rises straight after
  y1 falls.
- **MC AOI**: 0.5–0.65 µm NMOS in stacks of three, 0.84 µm PMOS.
- **ab keeper**: 0.42/1 µm, weak so that SYNC's 0.84 µm pull-up wins.
- **Wire loads**: 0.5–2 fF on each internal net, about 0.55 × its device capacitance (extraction
  factor 0.65).

## Prescaler: topology

Three TSPC ÷2 stages in ripple: CK → q1 → q2 → PSC. A ÷2 output never holds its level across its
clock edge, so the 9T dip does not arise.

RSTB low does the following:
- Stage 2 is cleared synchronously: its stage 1 is NOR(q2, rstbb), and stage 1 keeps running
  while CK runs.
- q2 stops low, and a pull-down holds PSC low.
- PSC rises on the first q2 rise after RSTB rises.

PSC's edges are not phase-critical: they clock the counters and the DCR code.

## Measured figures

The figures come from `python3 benches/measure/div.py --corner C --jobs 2`. Each CK frequency
tests one divider per N plus the prescaler, each with its own supply and CK source, each in a deck
of its own with the frequency's one timing (`--combined`: one deck a frequency holding them all,
as the figures below were first taken; the same checks at two to three times the CPU time. At tt
the split decks give the same pass and fail list and f_max, p_div_mw 0.0657308 against 0.0657132,
ck_cin_ff 17.1545 against 17.1583, fclk_dip_v 0.111821 against 0.111817: within the figures' own
error at the T/40 step; 149 s against ~390 s with two jobs). The CK sources have 50 ps edges. The loads are FCLK 10 fF and PSC 5 fF. SYNC/RSTB rise T/2 before a CK
edge, and the deck also restarts after SYNC falls in a high phase.

The checks:
- period N·T and high ⌊N/2⌋·T, each within T/4;
- first rise after CK edge N;
- FCLK low while SYNC is low;
- no extra crossings, and an FCLK dip below VDD/4;
- the prescaler's period 8·T, and PSC low in reset.

Frequencies: 0.3 GHz, 0.8 GHz and the top (tt 1.6, ss 1.2, ff 2.0) for N = 10..16. f_max also
uses 1.15× and 1.3× the top, for N = 10, 11, 15 and 16.

| figure | tt | ss | ff |
|---|---|---|---|
| div_ok (0.3 GHz, 0.8 GHz, top; all N) | 1 | 1 | 1 |
| div_fail_count | 0 | 0 | 0 |
| f_max_ghz (highest tested that works) | 1.84 | 1.38 | 2.3 |
| first failing point tested | 2.08 | 1.56 | 2.6 |
| p_div_mw at 0.8 GHz, N = 16 | 0.066 | 0.062 | 0.071 |
| p_psc_mw at 0.8 GHz | 0.025 | 0.024 | 0.028 |
| ck_cin_ff (CK charge per cycle / VDD, divider + prescaler) | 17.2 | 16.6 | 18.3 |
| tcq_fclk_ps (CK edge N to FCLK rise, top CK, worst N) | 87 | 108 | 72 |
| fclk_dip_v (worst) | 0.11 | 0.11 | 0.12 |
| wall time, 2 jobs (machine shared with other runs) | 232 s | 225 s | 231 s |

With device mismatch, `python3 benches/measure/div.py --corner ss --jobs 2 --mismatch 1` gives:
- div_ok = 1 and div_fail_count = 0;
- f_max_ghz = 1.38;
- p_div_mw = 0.062;
- tcq_fclk_ps = 109;
- fclk_dip_v = 0.12.

This is one seed at ss only.

- The ring's top bands measured so far (build/osc, bare schematic) are tt 1232, ss 940 and
  ff 1585 MHz. At each corner, 1.2× that band is 1.48, 1.13 and 1.90 GHz, and the divider works
  above all three.
- The architecture's literal wording, "to 1.2× the ff top band, every corner", would ask for
  ~1.9 GHz at ss. That is not met: ss works to 1.38 GHz.
- The first failure above f_max is always the odd-N ÷3 decision. The path is CK → q1 → pb → p →
  y1 → G/j1 → mcb → fb stage 1, which must fit in one CK.
- Power is far inside the budgets (divider ≤ 1 mW, prescaler ≤ 0.7 mW). The CK input charge is
  paid by the ring's buffer: 17 fF is ~45 µW at 800 MHz.

### SYNC setup (t_su)

The figures come from `python3 benches/measure/div.py --corner C --sync-sweep N --offsets ...`.
There is one divider per SYNC lead (SYNC's VDD/2 crossing before the CK edge's), at the top CK.

| corner, N (top CK) | first rise on edge N when SYNC leads by | on edge N + 1 when it leads by | after the start |
|---|---|---|---|
| tt, 11 (1.6 GHz) | ≥ 150 ps | ≤ 125 ps | correct at all 11 leads, 0 to 250 ps |
| ss, 11 (1.2 GHz) | ≥ 175 ps | ≤ 150 ps | correct at all 11 leads |
| ff, 11 (2.0 GHz) | ≥ 125 ps | ≤ 100 ps | correct at all 11 leads |
| ss, 16 (1.2 GHz) | ≥ 25 ps | ≤ 0 ps | correct at all 11 leads |

So t_su ≤ 0.18 ns at every corner; that is the number that defines edge 1.

- For N ≠ 16, SYNC releases fa, whose xa must precharge through the PMOS stack while CK is low.
- For N = 16, SYNC releases fb through an NMOS, so t_su is < 25 ps.
- The loop's SYNC is asynchronous to CK anyway: t_su only decides between edge N and N + 1 for a
  SYNC that lands within ~0.2 ns of a CK edge.

## Not done

- Not simulated:
  - long standby with CK stopped (the outputs then float; the wake order restarts CK before
    SYNC);
  - a change of N while running;
  - mismatch beyond one seed at ss;
  - supply noise.
- No layout.
- The prescaler is 32 devices, against a target of ~30: RSTB needs an inverter and one NOR stage.
