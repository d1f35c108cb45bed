# Divider and prescaler

`cells/divider.spice` (156 MOSFETs) divides CK by N = 10 to 16 into FCLK, the PFD's FB and the
FCLK logic's clock. `cells/prescaler.spice` (38 MOSFETs) divides CK by 8 into PSC, the clock of the
counters and the DCR code. Both are measured by `benches/measure/div.py`, and failed attempts are
in `docs/failures.md`.

| port | divider | prescaler |
|---|---|---|
| CK | the ring's buffer output | the same |
| N4..N0 | N, static while SYNC is high | |
| SYNC / RSTB | low holds the cell, FCLK (PSC) low | the same |
| FCLK / PSC | static CMOS output, drives the clock root of its logic domain over a routed wire, and for FCLK the PFD's FB and the retimer's strobe | the same, without the detector |

## Divider

FCLK has period N CK cycles and is high for M = ⌊N/2⌋. The period is two halves, high (M CK) and
low (M + N0 CK). Each half counts K cycles of a dual-modulus ÷2/÷3 stage whose output is P
(K = 2 for N = 10, 11 and K = 3 for N = 12 to 16). A cycle is ÷3 as follows:

| cycle of the half | ÷3 when | decode |
|---|---|---|
| a (first) | N0 in the low half, N4 in both | j1 |
| b (second) | N1 in both, N4 in both | j2 |

So high = 2K + N1 + 2·N4 = M and low = M + N0 for every N from 10 to 16 (N = 16: 3 + 3 + 2). Every
control is a raw bit of N, with no adder and no comparator.

```
CK ─┬─[fa]─q1─[inv]─pb
    │   ▲  z          └─ clocks, on P's fall: [j1: TSPC] [j2: TSPC] ── y1 ──[h: TSPC ÷2]
    ├─[fb]┘  z+ = q1·MC,  mcb = NOT(N0 b + N4 j1 + j2(N1 SYNC + N4))   (settled 2 CK ahead)
    │        q1─[inv]─pc─ clocks, on P's fall: [a: TSPC] [b: TSPC]   a = j1·NOT h, b = j1·h
    └─[retimer: TSPC, fq+ = NOR(dn, syncb)]─ fq ─[keeper]─[inv]─[inv]─ FCLK
                 dn = NOT(q1·a + fq·NAND(q1, b))
```

- **fa and fb** form the ÷2/3 at CK rate: q1+ = NOR(q1, z, syncb) and z+ = q1·MC. MC is sampled
  one CK after P rises. The path in one CK is CK → q1 → pb → fb's first stage.
- **j1, j2 and h** are clocked on P's fall, one CK after P rises. At that moment the counter
  already names the next cycle, so MC has two CK or more to settle, and the counter's path no
  longer has to fit in one CK. j1 and j2 count the cycles of a half (÷2: 10, 01; ÷3: 10, 01, 00).
  h (1 in a low half) is a negative-edge TSPC ÷2 clocked by y1, the precharged node of j1, which
  falls only when j1 is about to become 1.
- **The retimer** is a CK-clocked TSPC flop. While P is high in a half's first cycle (q1·j1) fq
  loads NOT h, and otherwise it holds, so both FCLK edges come from CK one CK after the P edge that
  starts a half. The retimer's path is CK → q1 and two gates of two devices in series.
- **a and b** are TSPC flops clocked on P's fall too, from pc, a second inverter of q1 (so that
  pb's load on the ÷2/3 core's one-CK path stays as it was). j1 becomes jn = NOT(j1 + (N2 + N4) j2)
  and h toggles when jn = 1, so a+ = jn·h and b+ = jn·NOT h; the NANDs ka and kb of jn and h have
  a whole P cycle to settle. a and b therefore change with j1, two gates after P's fall, and not
  after j1, h, their inverters and a NOR. The low half's ÷3 term of MC takes b (= j1·h) for the
  same reason. Before, the decodes took five gates after pb, which left no time at ss after a ÷2
  cycle (`docs/failures.md`).
- **The output stage.** fq floats for half of every CK cycle and for as long as CK stops, so a
  keeper of long devices holds it. Two inverters take FCLK out of the cell (fanout 2, then a
  4.2/2.1 µm driver) for the load below.
- **SYNC low** holds the state of a high half's first cycle just after P fell: q1 low, j1 j2 = 01,
  h = 0, a = b = 0, fb loading MC = N4 (the ÷3 decision of that cycle), fq cleared. The first half after SYNC
  rises is therefore a high half with FCLK low, and FCLK first rises at the start of the next high
  half. CK must run for two cycles while SYNC is low, as the wake order gives.

### Start timing

CK edge 1 is the first CK rising edge that comes at least t_su after SYNC crosses VDD/2. The gated
half counts as having begun on edge −1, so the first low half starts on edge M − 1 and the next
high half on edge N − 1. FCLK rises tcq after edge N, falls after edge N + M, rises after edge 2N,
and so on. N is read continuously and must be static while SYNC is high (the logic writes it only
in restart, with SYNC low).

### Sizes

- The clocked PMOS is next to the dynamic node in every TSPC first stage, to avoid charge sharing.
- fa's four-PMOS stack (z, q1, syncb, CK) is 1.26 µm because it must precharge within half a CK.
- q1 drives about seven gates (fa, pb, sr, dn), so fa's third stage is 1.68/1.1 µm; pb drives fb
  and the counter's clocks, so its inverter is 1.68/0.84 µm.
- The flops a and b: stage 3 of a 1.26/0.42 µm, of b 0.84/0.42 µm; pc's inverter 0.55/0.42 µm, so
  that q1 carries one small gate more.
- FCLK's fall at ss −40 °C: dn rises through the PMOS of a and sr (1.68 µm each) after sr falls
  (NMOS of b 1.1 µm); FCLK's rise: dn falls through q1 and a (a's NMOS 1.1 µm) and xr rises
  through the retimer's syncb and dn PMOS (1.68 and 1.26 µm; the CK PMOS stays 1 µm).
- The syncb inverter (1.26/0.84 µm) also holds a and b. In mcb the SYNC NMOS sits next to the
  node above it, whose stack below is already discharged when SYNC rises.
- The retimer's second stage (NMOS 1.26 µm) is stronger than its third (0.84 µm), which keeps
  fq's dip small while it stays high across CK edges.
- The keepers are 0.42/0.5 µm PMOS and 0.42/1 µm NMOS, a fifth or less of the stage that writes
  the node.
- The output stage: fq (stage 3's PMOS 1.68 µm) into 2.1/1.05 µm, then a 4.2/2.1 µm driver, so
  CK to FCLK is 345 ps at ss at 1.86 GHz (0.65 CK; the bench allows 0.75).
- P-rate logic is 0.42 to 0.84 µm.

## Prescaler

Three TSPC ÷2 stages ripple CK → q1 → q2 → q3. A ÷2 output never holds its level across its clock
edge, so the TSPC output dip does not arise. q3 floats for two CK periods while q2 is low, so it
carries a keeper like fq's, and two inverters (0.84/0.42 µm, then 2.5/1.26 µm) take PSC out. RSTB
low clears stage 2 synchronously, so q2 stops low and a pull-down holds q3 low. PSC rises on the
first q2 rise after RSTB rises, 1 to 3 CK cycles later. PSC's edges are not phase-critical.

## Junction areas and wire loads

Every device is one finger with its own contacted source and drain, so ad = as = 0.29 µm × W and
pd = ps = 2 (W + 0.29 µm), series stacks included (no shared diffusion is assumed).

Every internal net carries a capacitor to VSS of 0.55 times its device capacitance, for the
project's extraction factor of 0.65. The device capacitance of a net is the sum, over the device
terminals on it, of the kit model's gate (cgg + cgso + cgdo), drain (cdd + cgdo + capbd) and source
(css + cgso + capbs) capacitances, averaged over 32 CK cycles of a running divider (N = 16) and
prescaler at 0.8 GHz, tt, with the cells' own wire loads removed. They are printed by
`python3 benches/measure/div.py --wire-loads` (0.9 to 10.8 fF a net, so wire loads of 0.5 to 5.9 fF).
FCLK and PSC are ports, so their wire is part of the bench's load.

## Bench

Each deck holds one divider and one prescaler on one CK net, as on the chip, and runs N = 10 to 16
in turn. N is written while SYNC is low, SYNC rises 0.7 CK before edge 1, and after three FCLK rises
SYNC falls inside a high phase, so every start but the first is a restart from a running divider.

| input or load | in the bench |
|---|---|
| CK | an ideal pulse with 50 ps edges into a copy of the ring's last two buffer stages (4/6 and 10/20 µm), with the CLK_OUT pin's 100 fF |
| SYNC, RSTB | one sky130_fd_sc_hd__inv_1-sized inverter (1 µm hvt PMOS, 0.65 µm NMOS) |
| N | a logic output's 2 kΩ from a source with 30 ps edges |
| FCLK | the clock root, sky130_fd_sc_hd__clkbuf_16 (its transistors with the parallel fingers merged, 50 fF of tree on its output), 20 fF of routed wire, and an inverter of the PFD's FB and the retimer's FCLK gate widths (2.1 µm PMOS, 1.47 µm NMOS) |
| PSC | the same clock root and 20 fF of wire |

The clock root is taken as the library's largest clock buffer, whose A pin is also the largest of
the clkbuf family: 7.4 fF in the typical Liberty file (6.8 to 7.5 fF over the slow and fast ones),
so a smaller root buffer loads FCLK and PSC less. The wire is an estimate for about 100 µm of met2
at 0.2 fF/µm, because the analog blocks sit beside the logic.

The checks, for every N and frequency, are listed in the script's docstring: the first FCLK rise
within 0.75 CK after edge N, two periods of N and highs of M within a quarter CK, FCLK low from two
CK edges after SYNC falls, no excursion over VDD/4 between edges, and the prescaler's period of 8
and PSC low in reset. The frequencies are 0.3 and 0.8 GHz and F_RANGE = 1.86 GHz (1.2 times the
drawn ring's ff top band, 1549.9 MHz extracted) at every corner, then one more for f_max, 2.14 GHz
when F_RANGE passes and 1.49 GHz when it does not. Transient with trap, maximum step T/40.

## Figures

`python3 benches/measure/div.py --corner C --jobs 1` (four corners at once; ss_cold beside three
blocks runs), schematic with junction areas and wire loads, on the cell with the flops a and b:

| figure | tt | ss | ff |
|---|---|---|---|
| div_ok (0.3, 0.8 and 1.86 GHz, every N) | 1 | 1 | 1 |
| div_fail_count | 0 | 0 | 0 |
| f_max_ghz (highest tested that works) | ≥ 2.14 | 1.86 (2.14 fails) | ≥ 2.14 |
| p_div_mw at 0.8 GHz, N = 16 | 0.138 | 0.129 | 0.150 |
| p_psc_mw at 0.8 GHz | 0.053 | 0.049 | 0.058 |
| ck_cin_ff (CK charge a cycle / VDD, both cells) | 26.0 | 20.8 | 23.7 |
| tcq_fclk_ps (CK pin to FCLK pin at 1.86 GHz, worst N) | 269 | 345 | 220 |
| fclk_edge_ps / psc_edge_ps (20 to 80 %, 0.8 GHz) | 75 / 106 | 90 / 134 | 67 / 92 |
| fclk_dip_v (worst passing N) | 0.0006 | 0.0025 | 0.0004 |
| wall time, one job | 44 s | 42 s | 52 s |

f_max is tested at one more frequency with N = 10, 11, 15 and 16: 2.14 GHz when 1.86 GHz passes
("≥ 2.14" is the highest point tried) and 1.49 GHz when it does not.

- The cell before the flops a and b worked to 1.49 GHz at ss: for N = 12 to 16 the cycle before
  a half's first is a ÷2, and the decodes a and b, five gates after P's fall, missed FCLK's fall.
  With the flops, three more changes were needed at ss (`docs/failures.md`): the low half's ÷3 term
  of MC from b, FCLK's output stage (CK to FCLK was 0.78 CK at 1.86 GHz), and pb's load kept off
  the flops.
- tcq includes the CK buffer copy and the two output inverters into about 35 fF. It is a fixed
  delay in the feedback path, which the loop takes up.
- Power stays far inside the budgets (divider 1 mW, prescaler 0.7 mW). The CK input charge moved
  from 26.1 / 20.8 / 24.2 fF to 26.0 / 20.7 / 23.7 fF at tt / ss / ff (CI's blocks runs before and
  after; the flops are not on CK, the retimer's stack above its CK device is wider); it is paid by
  the ring's buffer.

## Crossings

`python3 benches/measure/div.py --corner C --jobs 1` at the crossings of `benches/corners.py`, on
the cell with the flops a and b:

| figure | ss_cold | ff_hot | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| div_ok (0.3, 0.8 and 1.86 GHz, every N) | 0 | 1 | 1 | 1 |
| div_fail_count | 6 (all at 1.86 GHz: the first rise one CK late) | 0 | 0 | 0 |
| f_max_ghz (highest tested that works) | 1.49 | ≥ 2.14 | ≥ 2.14 | ≥ 2.14 |
| p_div_mw at 0.8 GHz, N = 16 | 0.119 | 0.135 | 0.138 | 0.138 |
| ck_cin_ff | 21.6 | 21.1 | 26.0 | 26.0 |
| tcq_fclk_ps at 1.86 GHz | 375 (N = 16, the one that passes) | 255 | 269 | 269 |
| fclk_edge_ps / psc_edge_ps | 91 / 129 | 76 / 109 | 75 / 106 | 75 / 106 |

- ss_cold (ss, −40 °C, 1.71 V) is the divider's slowest case. At 1.86 GHz every N counts its
  periods and highs correctly, but for N = 10 to 15 the first FCLK rise comes one CK late: the
  bench's SYNC leads edge 1 by 0.7 CK (376 ps), less than the cell's SYNC setup there (SYNC setup,
  below). At 1.49 GHz everything passes. The case stays listed (`divider_range`).
- ff_hot passes everywhere.
- The divider and prescaler hold no kit resistor or capacitor, so tt_rc_high and tt_rc_low give
  the tt figures exactly (not run again on this cell).

## CK's load in the ring benches

The ring's decks (`osc.py`, `noise.py`, the ring decks of `dcr.py`) load CK with the CLK_OUT pin's
100 fF and the divider's and prescaler's own load. RUN comes from an inv_1-sized inverter. The
cells' load is measured on the cells themselves at the start of each run (`ck_cells`: a CK edge
of the ring buffer's speed into the held cells, the charge of its rise and fall averaged, over
VDD; 15.7 fF at tt) and carried by every deck of the sweep as one capacitor beside CLK_OUT's.
One point of every sweep (band 8, u = 128) is run again with the held cells themselves, and a
difference over 0.05 % raises (`ck_check_pct`). The noise bench's `.noise` bias points carry
the held cells. `--dividers held`, `running` and `lumped` select the other loads for a study.

`python3 benches/measure/osc.py --corner C --point 8 128 --f-guess F --dividers D`, bare
schematic ring, one guess a corner (the step, 1/50 of the guessed period, moves f by up to
0.05 % on its own):

| corner, point | held | running | lumped 125 fF |
|---|---|---|---|
| tt, band 8, u = 128, guess 800 MHz | 688.772 MHz, 23.4 s | 688.772 MHz, 24.1 s | 688.772 MHz, 13.8 s |
| ss, band 8, u = 128, guess 460 MHz | 458.735 MHz, 24.2 s | 458.736 MHz, 24.3 s | 458.740 MHz, 11.9 s |

Held and running cells differ by under 3 ppm and 3 % of the time, so the held cells are kept:
they need no SYNC sequence in the start and VR-step decks, and the noise bench's bias points,
which are DC, can only hold them. Against the lumped capacitor the cells take 1.7 to 2.0 times as
long a point (at tt, ngspice's transient analysis 17.0 s against 11.1 s for the same 1,120 time
points and about 4,300 iterations: the cells add half again to the device evaluations).

The whole sweep at tt, `python3 benches/measure/osc.py --corner tt --jobs 2 --dividers D --out
...`, bare schematic ring:

| figure | held cells | lumped 125 fF |
|---|---|---|
| f_low_mhz | 326.09 | 326.09 |
| f_high_mhz | 1884.62 | 1884.61 |
| band_overlap_pct, span_pct_min | 17.83, 16.9 | 17.83, 16.9 |
| largest difference in the band table | 0.02 % (its 0.1 MHz rounding) | |
| p_mw_800 | 2.811 | 2.837 |
| wall time, two jobs | 1978 s | 980 s |

The cells move no figure of the sweep, and they double the oscillator's share of bench `blocks`,
so the sweep carries their measured capacitance and checks it on the cells at one point. At tt
the check reads 688.518 MHz with the measured 15.67 fF and 688.517 MHz with the held cells
(`python3 benches/measure/osc.py --corner tt --point 8 128 --f-guess 690`, then `--dividers
held`, the twelve-leg DCR).

## SYNC setup

`python3 benches/measure/div.py --corner C --sync-sweep 11 --f-ghz F --offsets ... --dir
build/div/final` places one divider a SYNC lead (SYNC's VDD/2 crossing at the pin before the CK
pin's edge), each with a CK buffer copy and the load of the bench:

| corner, N, CK | first rise after edge N when SYNC leads by | after edge N + 1 when it leads by | after the start |
|---|---|---|---|
| tt, 11, 1.86 GHz | ≥ 250 ps | ≤ 240 ps | correct at all 20 leads, 0 to 520 ps (steps of 10 ps from 200 to 280) |
| ss, 11, 1.86 GHz | none up to 530 ps | 0 to 530 ps | correct at all 21 leads, 0 to 530 ps (steps of 10 ps from 450 to 530) |
| ss_cold, 11, 1.86 GHz | 480 ps | 360 to 390 ps | **wrong** from 400 to 470 ps: first rise after edge N − 1 (N − 2 at 470), the first high half a CK short (leads 360 to 480 ps swept on this cell) |
| ss_cold, 11, 1.2 GHz | ≥ 360 ps | ≤ 300 ps | correct at all 14 leads, 0 to 780 ps |

On the cell with the flops a and b. Before them, tt at 1.86 GHz and ss at 1.2 GHz started correctly
at every lead with t_su ≤ 0.32 ns (0.18 ns before the junction areas). SYNC releases fa through
syncb, whose fall must precharge xa through the four-PMOS stack while CK is low. At ss_cold and
1.86 GHz, a syncb that falls in CK's high half leaves xa half charged: q1 rises 0.50 CK after the
edge instead of 0.37, pb falls too late for fb to take the first cycle's ÷3, and the first high
half is a CK short (traced on the 400 ps lead). That crossing is listed
(`crossing_ss_cold_divider`); at 1.2 GHz, 1.2 times the ss_cold ring's top, every lead starts
correctly. The loop's SYNC is asynchronous to CK anyway, so t_su only decides between edge N and
N + 1. The bench's own SYNC leads by 0.7 CK. ff and N = 16 were not swept.

## Not done

- A change of N while SYNC is high was not simulated (the logic writes N only with SYNC low).
- Long standby with CK stopped was not simulated; the keepers hold fq and q3 by design.
- Mismatch and supply noise were not simulated with these cells (the mismatch option,
  `--mismatch SEED`, was not run).
- No layout.
