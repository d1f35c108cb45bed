# SECAL

SECAL is a 500 to 800 MHz all-digital bang-bang PLL, the fabric clock of a network-on-chip
switch, on SKY130 at 1.8 V ± 5 %, −40 to 125 °C. It multiplies a 50 MHz reference by N = 10 to 16,
finds its band by a counted false-position search, locks with a proportional-integral filter whose
gain an adaptive loop gain controller sets (after the adaptive-loop-gain ADPLL paper, section III),
relocks from standby on retained codes, and reports its own health. The analog blocks are
hand-written ngspice subcircuits on the kit's devices; the loop logic is synthesisable
SystemVerilog; a real-number model runs around the real RTL.

## Block diagram

```
REF_IN ─[refbuf]─ REF ─┬──────────► [pfd]─UP,DN─►[arbiter]─BBUP,BBDN─┬─►[retimer]─RUP,RDN,SGN─► FCLK logic
                       │              ▲ FB=FCLK                      │      ▲ FCLK falling         │ W, PROP, band
                       │              │                              └──────┼──────┐ (direct     ▼ (one crossing)
                       │      [divider ÷N]◄──┐                              │      ▼  prop path)  PSC logic
                       │                     ├── CK ◄─[ring + buffer]◄─ VR ◄─[dcr]◄─ FINE, DITH, PROP
                       │      [prescaler ÷8]◄┘  ▲ BAND_T   (CLK_OUT)                  ▲
                       │            └─ PSC ─────┼─────────────────────────────────────┘ counters, ΔΣ, code
                       └────────────────────────┴──► REF logic: regs, wake, windows, monitor
```

## Results

@RESULTS@

## Running it

Two commands set up and run a fresh machine (the `chip` machine image, with ngspice, Icarus
Verilog, Verilator, Yosys, the SKY130 kit under `$PDK_ROOT` and `signoff`):

```
make          # main job: the blocks bench at tt — every leaf measured in transistors,
              # the model locked around the real RTL with those figures, the figures printed
make test     # the tests: `signoff run signoff/secal.toml` (every bench at every corner,
              # the RTL's own tests among them), then the open items of signoff/pending
```

`.ci/run` installs what the project uses and runs `make test`. While designing: `make loop
CORNER=tt`, `make detector CORNER=ss`, `make logic`, `make model`; each block's own measurement
runs alone as `python3 benches/measure/osc.py --corner tt` (also `det.py`, `div.py`).

## Sign-off

`signoff` is a tool this project needs: it judges the specification's rows from the project's
benches (`signoff/secal.toml`, which includes the locked `signoff/secal.limits.toml`). Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed, with its reason, in `signoff/pending`, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| `cells/` | one analog leaf a file (refbuf, pfd, arbiter, retimer, dcr, ring, divider, prescaler) and the parents `bbpd`, `secal_analog` |
| `rtl/` | the loop logic, one module a file; top `secal_logic` |
| `model/` | real-number models of the oscillator, divider, prescaler and detector around the real RTL; `run.py`; `budget.py` |
| `benches/` | `secal.py` (benches `blocks` and `loop`), `detector.sp`, `retimer.sp`, `measure/` (each block's measurement) |
| `tests/` | the RTL's own tests (`run_logic.py`) |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `docs/` | design conventions, block notes, registers, the review table, design failures |
