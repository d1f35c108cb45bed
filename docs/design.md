# SECAL design conventions

The conventions that every block, the logic, the model and the benches share. The architecture
(blocks, ports, budgets) is the source; this page fixes what it leaves to the design.

## Codes and signs

| quantity | convention |
|---|---|
| band b | b = number of ones in `BAND_T[14:0]`, thermometer: `BAND_T[i] = (b > i)`; 0 to 15; higher b, higher frequency; the period is linear in b (capacitive bands) |
| fine code F | F = 16·(ones in `FINE_T[14:0]`) + `FINE_B[3:0]` (binary 8,4,2,1), 0 to 255, in fine LSB units; higher F, higher VR, higher frequency |
| DCR unit | one fine LSB leg; `DITH` is one unit; `PROP[k]` is 2^(k−4) units (1/16 to 32) and conducts only while `BBUP` is high |
| DCR code u | u = F + DITH + BBUP·P/16, P = `PROP[9:0]` as an integer; the oscillator table is given over u (0 to 320) |
| sign | `BBUP` high means REF's edge came before FB's (FB late): speed up. `SGN` is `BBUP` sampled on FCLK's falling edge; e = +1 when `SGN` is 1 |
| reset code | band 8, F = 128 |
| proportional step | `PROP` holds P = 2·g·α·U·16 (saturated at 1023); the logic subtracts P/32 units from W, so the step is ±g·α·U LSB about W |

## Clocks and controls

| signal | meaning |
|---|---|
| REF | 50 MHz reference after `refbuf`; always running |
| CK | ring buffer output, N·50 MHz in lock (500 to 800 MHz) |
| FCLK | divider output; rises N CK cycles after `SYNC` rises, falls ⌊N/2⌋ CK cycles after each rise |
| PSC | prescaler output, CK/8 |
| `DCR_EN` | high: DCR legs may conduct; low: every leg open, VR falls to 0 |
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
  output logic [9:0]  prop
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
