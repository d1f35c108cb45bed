# SECAL loop logic: the OpenROAD flow (`flow/run.py`)

The loop logic (`rtl/`, top `secal_logic`) goes from SystemVerilog to GDS through
OpenROAD-flow-scripts on sky130hd, and the same script checks the result: `python3 flow/run.py`
(also `make flow`). It is written as a sign-off command bench (it runs in `$SIGNOFF_DIR/flow`
when signoff calls it) but is not a bench of `signoff/secal.toml` yet: it takes about two hours,
which would take CI past its 120 minutes (signoff/pending, `flow_not_in_signoff`).

| file | what it is |
|---|---|
| `flow/config.mk` | the flow's settings (ORFS `DESIGN_CONFIG`) |
| `flow/secal_logic.sdc` | clocks, crossings, port delays, with their reasons |
| `flow/post_cts.tcl` | the repair after the clock tree, on the SDC read again with propagated clocks |
| `flow/run.py` | the bench: flow from a clean folder, then the checks below, figures as `name = number` |
| `flow/views.tcl` | plain names, the routed netlist with and without supplies, OpenRCX at max, min, nominal |
| `flow/sta.tcl` | OpenSTA on the final design at the slow and fast corners; the cross-clock endpoints |
| `flow/magic_drc.tcl` | Magic's full sky130A DRC on the final GDS |
| `flow/magic_ext.tcl`, `flow/netgen_lvs.tcl` | Magic's extraction of the final GDS, Netgen against the routed netlist |
| `flow/power_top.sv`, `flow/power.tcl` | the activity of a locked model run on the routed netlist; `report_power` |
| `flow/plot_layout.py` | `docs/img/logic_layout.png` from the final GDS |

## What the flow does

- Synthesis: Yosys with `read_slang` (`SYNTH_HDL_FRONTEND = slang`), `SYNTH_ARGS = -noabc` (ABC
  would make the filter's adders ripple chains), onto the typical library.
- Place and route: the stock ORFS steps, 40 % core utilisation, `OR_SEED = 1`, `NUM_CORES = 2`.
- Timing repair at both library corners (`CORNERS = slow fast`):
  - slow: `sky130_fd_sc_hd__ss_100C_1v60` (the kit has no ss library at the specification's
    1.71 V floor; 1.60 V is below it);
  - fast: `sky130_fd_sc_hd__ff_n40C_1v95` (above the 1.89 V ceiling, the fastest the kit gives).
- `HOLD_SLACK_MARGIN = 0.10` ns. The repair after the tree runs in `post_cts.tcl` on the SDC read
  again with `::clock_tree_built` set (`SKIP_CTS_REPAIR_TIMING = 1`), as `signoff help closing`
  gives. Repair effort (not constraints): `TNS_END_PERCENT = 5`, `SKIP_LAST_GASP = 1`,
  `SKIP_INCREMENTAL_REPAIR = 1`, because the FCLK paths miss by far (below).

## Constraints and why

- Clocks at their maxima: REF 20 ns (50 MHz). The sign-off run's top of the measured range at ff
  (band 15, full fine code) is 1599 MHz, so PSC = CK/8 ≤ 200 MHz (5.0 ns) and FCLK = CK/N with
  N ≥ 10 ≤ 160 MHz (6.25 ns). FCLK's low phase (where SGN, RUP and RDN travel from the retimer's
  falling-edge flops) is at least half its period: the waveform is taken at 50 %.
- Crossings: REF, FCLK and PSC are asynchronous to each other and the RTL crosses them only
  through `sync2`, `xing_word` (toggle and hold, with acknowledge) and `rst_sync`. Every path from
  one clock to another keeps a `set_max_delay` of the destination period with clock latency
  ignored, and loses its hold check; no clock groups and no full false paths, so no same-domain
  path is touched and no crossing is left unbounded. A held word is taken two or more
  destination cycles after its request is sampled, so one period on its data is safe. The bench
  lists the endpoint of every cross-clock path and counts those that are not a synchroniser's
  first flop, a held word's destination register or a reset synchroniser
  (`cross_bad_endpoints`).
- Ports, from the clock at its port (the analog blocks that launch and take these signals are
  clocked by the same nets, ahead of the logic's tree):
  - `sgn`, `rup`, `rdn`: launched on FCLK's fall by the retimer, 0.1 to 1.0 ns after it;
  - host port (APB) and `stby`: a REF-clocked host, 0.5 to 8 ns (40 % of REF) in and out; `lock`,
    `irq` and `prdata` with an 8 ns output delay;
  - `rst_n`: asynchronous, one REF period to the reset synchronisers, no hold check;
  - DCR word (`band_t`, `fine_t`, `fine_b`, `prop`, `dith`): every leg moved within 1.25 ns of
    PSC's edge (a quarter of its shortest period);
  - `dcr_en`, `run`, `psc_rstb`, `pfd_rstb`, `sync`, `n`: within 2 ns of REF's edge (`SYNC` starts
    the first comparison near zero phase);
  - inputs driven by a `buf_2`, outputs loaded with 20 fF.

## Checks after the flow

- Timing: OpenSTA on `6_final.odb` with the committed SDC, each corner with its own OpenRCX
  extraction (slow: the kit's max rules, fast: min); setup, recovery, hold and removal, worst of
  every path group. `setup_slack_ns` and `hold_slack_ns` are the worst of the two corners.
- DRC: Magic 8.3 with the sky130A technology, style `drc(full)`, on `6_final.gds`.
- LVS: Magic's extraction of `6_final.gds` against the routed netlist written with its supplies,
  in Netgen with the kit's `sky130A_setup.tcl` and the cells' SPICE.
- Power: the model (`model/`) runs its locked scenario at N = 16 (CK 800 MHz: PSC 100 MHz, FCLK
  and REF 50 MHz) on its development table (the synthetic ring, seed 1; the bench measures no
  transistor block). Beside the model's own RTL, the routed netlist takes the same inputs, its
  cells modelled from the kit's typical Liberty; its outputs must equal the RTL's at every
  sample once locked (`gl_mismatches = 0`). 2 µs after lock are dumped and read by OpenROAD
  (`read_vcd -scope flow_power_top/gl`) on the routed design with nominal extraction, typical
  library, clocks at their 800 MHz operating periods; `activity_annotated_pct` is the share of
  pins the VCD annotates.

## Figures

First run, on this machine under other sessions' load, with the configuration before the
`DONT_USE_CELLS` line (added after it, not yet run): the flow by hand in a run folder,
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<project>/flow/config.mk` in `build/flow-hand`, then
the checks by the bench script on that folder, `python3 flow/run.py --from views --dir build/flow-hand`.

| figure | value | row |
|---|---|---|
| `setup_slack_ns` | -27.41 (slow), -6.89 (fast) | logic_setup_slack ≥ 0: missed |
| `hold_slack_ns` | 0.085 (fast), 0.294 (slow) | logic_hold_slack ≥ 0: met |
| `drc_violations` | 199, all licon.8a | logic_drc ≤ 0: missed |
| `lvs_errors` | 0 ("Circuits match uniquely", 22,747 devices, 25,248 nets) | logic_lvs ≤ 0: met |
| `power_mw` | 9.07 (tt, 800 MHz: sequential 3.44, combinational 1.76, clock 3.86) | logic_power ≤ 20: met |
| `area_um2` | 194,834 (cells; 52 % of a 617.6 µm square die) | |
| `cell_count` | 22,747 (17,387 after synthesis; 39,936 taps and fill besides) | |
| `cross_bad_endpoints` | 0 of 238 cross-clock endpoints | |
| `gl_mismatches`, `activity_annotated_pct` | 0, 100 | |

Timing by group (worst endpoint):

| corner | REF | FCLK (6.25 ns) | PSC (5.0 ns) | crossings, recovery |
|---|---|---|---|---|
| slow | -1.02, `n[4]` output (2.97 ns after REF, budget 2.0) | -27.41, `u_pi.ii[26]` (35.0 ns) | -2.29, `u_code.fine_t[14]` (8.2 ns) | met (≥ 2.8) |
| fast | 0.93 | -6.89, `u_algc.y2[5]` (13.6 ns) | 0.23 | met |

- The FCLK domain cannot meet 160 MHz at either library: the filter's integrator update
  (configuration shifts, the transfer sum, clamp) and the ALGC's second stage are single-cycle
  datapaths of 35 ns at slow and 13.6 ns at fast. Repair cannot close a factor of 5.6; the RTL
  must pipeline them or spread the update over cycles. The PSC word's thermometer decode
  misses by 2.3 ns at slow. The REF controls miss their own 2 ns clock-to-pin at slow by the
  tree's latency (1.1 ns): an output register at the pins, or a bound on SYNC and PFD RSTB alone
  (N is static), would meet it.
- DRC: each of the three markers looked up lies in an instance of the kit cell a2111oi_0 (19 in
  the design); `flow/config.mk` now keeps that cell out.
- Wall time: the flow 95 minutes (synthesis 2, floorplan 2, placement 6, tree 3.5, global routing
  15 of which pin access 13, detailed routing 64, final report with extraction 1.3); views 0.5,
  timing 0.3, Magic's DRC 12.6, extraction 3.8, Netgen 1.0, the activity run 6.5 (its Verilator
  build) and power 0.2. About 2 hours against the architecture's 15 minutes.
- Picture: `docs/img/logic_layout.png` (met1 to met5), by
  `python3 flow/plot_layout.py build/flow-hand/results/sky130hd/secal_logic/base/6_final.gds docs/img/logic_layout.png`.

## Findings in files this part does not touch

- `stby` (the standby pin) enters `wake`'s state machine with no synchroniser (`rtl/secal_logic.sv`
  feeds `stby | ctrl_stby` to `wake.stby_in`, which several registers take at once). The SDC
  times it as a REF-synchronous host input; if the pin is asynchronous, as the architecture's
  pin list suggests beside `rst_n`, it needs a `sync2` in `rtl/`.
- The model does not compile in Icarus (`model/run.py --sim icarus`): `model/secal_model.sv` uses
  `fault_on` (line 370) before it declares it (line 411). Verilator, the default, accepts it.
- The FCLK and PSC datapaths that miss timing (Figures) are in `rtl/pi_filter.sv`,
  `rtl/algc.sv` and `rtl/dco_code.sv`.

## Not run, not met

- The script has not run through signoff: it is not in `signoff/secal.toml` (about two hours
  against CI's 120 minutes), and the first run's figures above are from the script run by hand.
- The configuration with `DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0` has not been run.
- The slow corner is the kit's 1.60 V, 100 °C library: below the specification's 1.71 V but not at
  its 125 °C; no 125 °C sky130hd library is in the kit.
- Power is the logic alone at tt with the model's synthetic development table (the bench
  measures no transistor block); no ss or ff power, no IR drop.
- No KLayout DRC (Magic's only), no antenna report beyond the flow's own repair, no density
  check.
