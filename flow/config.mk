# friar_ctrl (the clock generator's logic) on sky130hd through the stock OpenROAD-flow-scripts.
# Read by $(FLOW_HOME)/Makefile through flow/run.sh, which sets FRIAR_ROOT (the project) and
# FRIAR_WORK (the run's folder under build/flow/, holding a snapshot of rtl/*.sv).
export DESIGN_NAME     = friar_ctrl
export DESIGN_NICKNAME = friar_ctrl
export PLATFORM        = sky130hd

# The RTL as it was when the run started (run.sh copies rtl/*.sv), read by yosys-slang.
export VERILOG_FILES      = $(sort $(wildcard $(FRIAR_WORK)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FRIAR_ROOT)/flow/constraint.sdc

# Timing is loose (32 ns reference, 8.7 ns ck16 at the fastest ring): map for area, not speed.
# The period abc sees is the shortest clock's, in ps (the SDC itself is in ns).
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 8700

# The stock flow repairs every corner it is given: slow for setup, fast for hold.
#   slow: ss, 100 C, 1.60 V (the kit has no 125 C view; 1.60 V under the 1.71 V minimum
#         costs more speed than 125 C against 100 C does)
#   fast: ff, -40 C, 1.95 V (over the 1.89 V maximum)
# Synthesis maps on the platform's typical view (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: a square core at 45 % utilisation, 4 um to the die edge.
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.70
# One empty site (0.46 um) kept on each side of every cell, in global and detailed placement: no two
# cells' li1 pins abut, so their met1 landings do not short (the router's first pass: 705
# violations with it, 928 without, met1 shorts 113 against 260). The placer counts the padding
# (it sees 64 % of the core taken instead of 49 %), so the target rises from 0.60 to 0.70: the
# padded cells spread over about 91 % of the core (82 % before). The die is unchanged.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock trees of mid-size buffers: the clocks are slow (32, 8.7 and 20 ns) and clkbuf_16, which
# the tree builder takes by itself, costs area for nothing.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# Repair hold with 50 ps to spare at the fast corner and setup with 200 ps at the slow one (the
# APB read path, paddr to prdata through the read multiplexer, was left at 0.21 ns with none), on
# top of the SDC's clock uncertainty.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2

# Routing (doc/blocks/flow.md, "Routing cost"). The cost was pin access and met1, not overflow:
# global routing ended without overflow, but the router's pin access (run twice, before global
# routing and again in detailed routing) took 140-190 s of CPU each, and the detailed router's
# first pass left 1,645 violations, 80 % of them on met1, where every li1 pin lands.
# - One access point per pin is searched instead of three, in both pin-access runs (the global
#   router then steers to the same points the detailed router uses): 40 s instead of 150 s each.
#   The global router's call takes no argument for it in the stock script, so a hook
#   (PRE_GLOBAL_ROUTE_TCL) adds it; the detailed router's arguments are given whole.
# - The global router sees 20 % of met1's tracks (adjustment 0.8) and 70 % of met2's (0.3), so it
#   sends the horizontal runs to met3 and keeps met1 for the pins' landings; 0.2 elsewhere, as
#   the platform's own script has it. Clocks on met3-met5, signals on met1-met5, as the platform.
# - Antennas are repaired after global routing with a 20 % margin on the ratio, to leave fewer to
#   the repair after detailed routing, each of which costs a second pin access and routing round
#   (run F still had three there; doc/blocks/flow.md, "Routing cost").
# flow/run.sh writes both Tcl files into the run's folder.
export FASTROUTE_TCL        = $(FRIAR_WORK)/tcl/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FRIAR_WORK)/tcl/pre_global_route.tcl
# The stock detailed-route arguments (fixed seed 1, up to 64 iterations) with one access point.
export DETAILED_ROUTE_ARGS  = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 \
                              -min_access_points 1

# Two threads (the machine is shared).
export NUM_CORES = 2
