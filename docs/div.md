# Divider and prescaler

`cells/divider.spice` (124 MOSFETs) divides CK by N = 10 to 16 into FCLK, the PFD's FB and the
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
    ├─[fb]┘  z+ = q1·MC,  mcb = NOT(j1(N0 h + N4) + j2(N1 SYNC + N4))   (settled 2 CK ahead)
    │                  a = j1·NOT h, b = j1·h                   (settled before q1 rises)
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
  starts a half. The decodes a and b change after P's fall and settle before q1 rises again, which
  leaves the retimer's path at CK → q1 and two gates of two devices in series. After a ÷2 cycle
  they have one CK and two gates for that, which sets f_max at ss.
- **The output stage.** fq floats for half of every CK cycle and for as long as CK stops, so a
  keeper of long devices holds it. Two inverters take FCLK out of the cell (fanout about 3, then a
  3.4/1.7 µm driver) for the load below.
- **SYNC low** holds the state of a high half's first cycle just after P fell: q1 low, j1 j2 = 01,
  h = 0, fb loading MC = N4 (the ÷3 decision of that cycle), fq cleared. The first half after SYNC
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
- The decodes a and b are NORs with 1.26 µm PMOS, because their rise is the edge that must come
  before q1's.
- The retimer's second stage (NMOS 1.26 µm) is stronger than its third (0.84 µm), which keeps
  fq's dip small while it stays high across CK edges.
- The keepers are 0.42/0.5 µm PMOS and 0.42/1 µm NMOS, about a fifth of the stage that writes
  the node.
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

`python3 benches/measure/div.py --corner C --jobs 2 --dir build/div/final`, schematic with
junction areas and wire loads:

| figure | tt | ss | ff |
|---|---|---|---|
| div_ok (0.3, 0.8 and 1.86 GHz, every N) | 1 | 0 | 1 |
| div_fail_count | 0 | 7 (all at 1.86 GHz) | 0 |
| f_max_ghz (highest tested that works) | ≥ 2.14 | 1.49 | ≥ 2.14 |
| p_div_mw at 0.8 GHz, N = 16 | 0.117 | 0.109 | 0.127 |
| p_psc_mw at 0.8 GHz | 0.053 | 0.049 | 0.058 |
| ck_cin_ff (CK charge a cycle / VDD, both cells) | 26.1 | 20.8 | 24.3 |
| tcq_fclk_ps (CK pin to FCLK pin at 1.86 GHz, worst N) | 321 | fails there | 264 |
| fclk_edge_ps / psc_edge_ps (20 to 80 %, 0.8 GHz) | 94 / 106 | 112 / 134 | 81 / 92 |
| fclk_dip_v (worst passing N) | 0.001 | 0.0003 | 0.0005 |
| wall time, two jobs, machine shared | 302 s | 272 s | 315 s |

f_max is tested at one more frequency with N = 10, 11, 15 and 16: 2.14 GHz when 1.86 GHz passes
("≥ 2.14" is the highest point tried) and 1.49 GHz when it does not.

- At ss the divider works to 1.49 GHz, against the ss ring's top band of 920 MHz extracted (1.2
  times it is 1.10 GHz). The architecture's row, 1.2 times the ff top band at every corner, asks
  for 1.86 GHz there, which is not met, so it stays a listed case. At 1.86 GHz the counter and the
  prescaler still run. N = 10 and 11 count correctly but their first rise comes 0.77 CK after
  edge N, past the check's 0.75 CK. For N = 12 to 16 the cycle before a half's first is a ÷2, so
  a and b have one CK and two gates from P's fall to settle, and the retimer misses the fall.
- tcq includes the CK buffer copy and the two output inverters into about 35 fF. It is a fixed
  delay in the feedback path, which the loop takes up.
- Power stays far inside the budgets (divider 1 mW, prescaler 0.7 mW). The CK input charge rose
  from 17 to 26 fF at tt with the junction areas; it is paid by the ring's buffer.

## Crossings

`python3 benches/measure/div.py --corner C --jobs 2 --dir build/div/final` at the crossings of
`benches/corners.py`:

| figure | ss_cold | ff_hot | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| div_ok (0.3, 0.8 and 1.86 GHz, every N) | 0 | 1 | 1 | 1 |
| div_fail_count | 10 (all at 1.86 GHz) | 0 | 0 | 0 |
| f_max_ghz (highest tested that works) | 1.49 | ≥ 2.14 | ≥ 2.14 | ≥ 2.14 |
| p_div_mw at 0.8 GHz, N = 16 | 0.100 | 0.114 | 0.117 | 0.117 |
| ck_cin_ff | 21.1 | 21.2 | 26.1 | 26.1 |
| tcq_fclk_ps at 1.86 GHz | fails there | 295 | 321 | 321 |
| fclk_edge_ps / psc_edge_ps | 110 / 129 | 94 / 109 | 94 / 106 | 94 / 106 |
| wall time, two jobs | 293 s | 253 s | 249 s | 220 s |

- ss_cold (ss, -40 °C, 1.71 V) is the divider's slowest case: the same 1.86 GHz miss as ss, and
  it works at 1.49 GHz. Before fa's third stage, pb's inverter and the decode's pull-ups were
  widened it failed at 1.49 GHz for N = 15 and 16 (`docs/failures.md`); that was mended and tt,
  ss and ff run again (the table above). The 1.86 GHz miss at ss and ss_cold is kept as a listed
  case.
- ff_hot passes everywhere.
- The divider and prescaler hold no kit resistor or capacitor, so tt_rc_high and tt_rc_low give
  the tt figures exactly.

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
| tt, 11, 1.86 GHz | ≥ 260 ps | ≤ 240 ps | correct at all 14 leads, 0 to 500 ps |
| ss, 11, 1.2 GHz | ≥ 320 ps | ≤ 260 ps | correct at all 14 leads, 0 to 620 ps |

So t_su ≤ 0.32 ns, the number that defines edge 1 (0.18 ns before the junction areas). SYNC
releases fa through syncb, whose fall must precharge xa through the four-PMOS stack while CK is
low. The loop's SYNC is asynchronous to CK anyway, so t_su only decides between edge N and N + 1
for a SYNC that lands within about 0.3 ns of a CK edge. The bench's own SYNC leads by 0.7 CK.
ff and N = 16 were not swept.

## Not done

- A change of N while SYNC is high was not simulated (the logic writes N only with SYNC low).
- Long standby with CK stopped was not simulated; the keepers hold fq and q3 by design.
- Mismatch and supply noise were not simulated with these cells (the mismatch option,
  `--mismatch SEED`, was not run).
- No layout.
