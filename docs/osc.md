# Oscillator: `cells/ring.spice` and `cells/dcr.spice`

The DCO is a lightly starved four-stage pseudo-differential ring. The DCR, an array of PMOS legs
from VDD, supplies its rail VR. Bands are switched capacitors in the ring (R7), so the DCR carries
fine tuning only. Measured by `benches/measure/osc.py` (record in `docs/design.md`).

## Ring (`ring VR RUN BAND_T14..BAND_T0 CK VDD VSS`)

| part | devices | why |
|---|---|---|
| main inverters, 8 | N 3.6/0.25 um, P 7.2/0.15 um, from VR | NMOS at 0.25 um for flicker. PMOS at minimum length: its \|Vt\| (0.8 to 1 V) leaves ~0.6 V of overdrive at VR = 0.9 VDD, and any longer misses R6 at ss once the 0.65 wire factor applies |
| latch pairs, 4 | N 1.5/0.25, P 3.0/0.15 (~0.4 of main) | hold p/n complementary without stalling the edge |
| PMOS bulk | at VDD, not VR | body effect steepens f(VR): +6 % fine span; one well for ring and buffer |
| RUN clamp | N 6/0.15 p0 to VSS (gate RUN inverted), P 12/0.15 n0 to VR (gate RUN) | each ~1.7x the main device it overrides. A differential state: RUN's rise releases one edge. Every other stage settles from stage 0 while clamped |
| bands | 15 bits x 2 outputs: MIM 4.6 x 4.6 um (~42 fF), PMOS switch 4/0.15 to VDD, 200 kohm xhigh-poly plate resistor (0.35 x 35 um) to VSS | bit i loads both outputs of stage i mod 4. BAND_T high opens the switch (no inverter). An off plate averages 0 V and swings inside the rails (see failures). Period linear in b |
| buffer | B1 2/2 from p3 (2/2 dummy on n3), B2 4/6, B3 10/20 to CK, all VDD | the first PMOS, gated at 0..VR, stays off (\|Vt\| > VDD - VR). Its threshold sits near VR/2 for ~50 % duty |
| loads | `CLOAD` 100 fF on CK (CLK_OUT pin); the divider and prescaler are outside (the bench adds 20 fF) | |
| **wire loads** | `CW*` 24 fF on each of the 8 stage nodes, 3 fF on b1, 10 fF on CK | sized for a factor of 0.65: measured 0.650 at tt (below). The drawn ring loses them |

Device count: 74 MOSFETs, 30 MIM capacitors, 30 resistors.

## DCR (`dcr DCR_EN FINE_T14..0 FINE_B3..0 DITH PROP9..0 BBUP VR VDD VSS`)

| part | devices | why |
|---|---|---|
| unit leg | PMOS 0.42/0.72 um, triode (~38 kohm at low VDS) | one fine LSB |
| header | PMOS 800/0.15 (~4 ohm), gate = DCR_EN inverted | DCR_EN low opens every leg (sources at `vh`); the base shares its gate |
| base | unit x130 | VR ~0.85 VDD at F = 0 |
| fine | 15 thermometer legs of 16 units; binary 8 4 2 1 (m=); DITH 1 unit | identical unit devices, so a 16-unit leg equals 8+4+2+1+1 by construction: monotonic |
| PROP | a shared 150/0.15 switch gated by BBUP inverted (the fast path: one inverter, one gate), then legs of 2^(k-4) units gated by PROP[k] (k >= 4: m = 2^(k-4); k < 4: L x 16, 8, 4, 2) | the direct proportional path |
| input inverters | 0.42/0.84 (DCR_EN 3/6, BBUP 2/4) | the legs need complements |
| decap | NMOS gate capacitor 10 x (10 x 10 um), ~8 pF | tau <= 2 ns at ss |

Device count: 98 MOSFETs. Ring and DCR together: 172 MOSFETs (the brief asked for ~150: the 39
input inverters of the DCR make the difference).

## Measured

RESULTS_TABLE

The tuning curves are in `docs/img/tuning_<corner>.png`, drawn by
`python3 benches/measure/osc.py --plot build/osc/<corner>.json docs/img/tuning_<corner>.png`.

Definitions (`osc.py`): the frequency comes from the ring's differential output p3 - n3, averaged
over 10 cycles after 5.5 tau of settling. The CK period over the same window agrees within
`ck_err_max`. Span = (f(b,255) - f(b,0)) / f(b,128). LSB = the largest local slope df/du / f: 32-code
steps over the sweep, a three-point slope at u = 0, and 8-code steps at u = 0, 128 and 247 of bands
0, 8 and 15. `lsb_pct_op` is the same over u = 32..224, the codes a lock can use once the search
has left it within half a band step plus its residual. Single-code steps are below the
integration accuracy (~1e-4 at 50 points a cycle), so DNL is not measured; it is zero by
construction in the nominal netlist. tau = VR's 63 % time for a 16-code step (band 15, F 128 to
144), with VR averaged over each cycle. `vr_min_ratio` = VR/VDD at u = 0, the lowest code.
`start_ok` covers two starts, each with DCR_EN rising at 1 ns and RUN at 21 ns: band 0, u 0 from
the DC point with DCR_EN low; band 15, u 255 with `uic` (every node at 0 V). Each must show no CK
edge before RUN, then at least 15 cycles at the swept frequency (within 1 %).

## Not met, and why

NOT_MET

## Proposal: a current-steering fine bank

PROPOSAL
