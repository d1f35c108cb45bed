# SECAL loop logic (rtl/, top secal_logic) through OpenROAD-flow-scripts on sky130hd.
# Run from a run folder under build/ (flow/run.py makes one):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<project>/flow/config.mk
# Every path below counts from this file's folder, so the run folder can be anywhere.
SECAL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SECAL_ROOT := $(abspath $(SECAL_FLOW)/..)

export DESIGN_NAME     = secal_logic
export DESIGN_NICKNAME = secal_logic
export PLATFORM        = sky130hd

# SystemVerilog through the slang frontend built into Yosys; one module a file.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(SECAL_ROOT)/rtl/*.sv))
export SDC_FILE      = $(SECAL_FLOW)/secal_logic.sdc
# The same SDC under a name of our own: SDC_FILE is unset by the time POST_CTS_TCL runs.
export SECAL_SDC     = $(SECAL_FLOW)/secal_logic.sdc

# Without -noabc, ABC maps the adders of pi_filter, algc and band_search into slow ripple chains.
export SYNTH_ARGS = -noabc

# Timing at the kit's slow and fast library corners, repaired at both.
#   slow: ss, 100 C, 1.60 V - below the specification's 1.71 V floor (1.8 V - 5 %); the kit has
#         no ss library at 1.71 V, and 1.60 V at 100 C is slower than 1.71 V at 125 C in sky130hd.
#   fast: ff, -40 C, 1.95 V - above the 1.89 V ceiling: the fastest the kit gives, for hold.
# Synthesis maps onto the typical library (the platform's LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Magic's sky130A DRC flags licon.8a (poly overlap of a poly contact) inside the kit's
# a2111oi_0 layout: each of the first run's 199 markers that was looked up lay in one of its
# instances (the flow's notes, Figures). Not yet run with this line.
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0

# Floorplan: a small block; 40 % utilisation leaves room for hold buffers at the fast corner.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Hold is repaired to 0.10 ns of margin (the fast corner's clock tree moves after routing).
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05
# Repair effort, not constraints: the FCLK domain's filter paths miss their 6.25 ns by far (see
# the flow's notes, Figures), so setup repair works on the worst 5 % of the violating endpoints (the flow's
# documented setting for run time; the worst path is always repaired), without the last-gasp
# pass, and global routing skips its incremental repair (DRT-9419 after a far-missed clock).
export TNS_END_PERCENT         = 5
export SKIP_LAST_GASP          = 1
export SKIP_INCREMENTAL_REPAIR = 1

# The tree's timing repair runs in our own hook, after the SDC is read again on the built tree
# (signoff help closing): set ::clock_tree_built, source the SDC, repair, legalise.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SECAL_FLOW)/post_cts.tcl

# The only seed of the flow, fixed.
export OR_SEED = 1

# Never more than two processes at once (the 8 cores are shared).
export NUM_CORES = 2
