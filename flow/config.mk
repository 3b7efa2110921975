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
export PLACE_DENSITY     = 0.60

# Clock trees of mid-size buffers: the clocks are slow (32, 8.7 and 20 ns) and clkbuf_16, which
# the tree builder takes by itself, costs area for nothing.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# Repair hold with 50 ps to spare at the fast corner and setup with 200 ps at the slow one (the
# APB read path, paddr to prdata through the read multiplexer, was left at 0.21 ns with none), on
# top of the SDC's clock uncertainty.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2

# Two threads (the machine is shared); fixed router seed.
export NUM_CORES = 2
export OR_SEED   = 1
