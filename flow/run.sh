#!/usr/bin/env bash
# The logic (rtl/*.sv, top friar_ctrl) through the stock OpenROAD-flow-scripts on sky130hd:
# synthesis (yosys-slang), floorplan, placement, clock trees, routing, fill, GDS, KLayout DRC;
# then flow/sta.tcl times the routed block at the slow and the fast corner (one session each, own
# extraction, 5 % derates from the SDC) and counts antenna violations and unrouted nets.
#
#   flow/run.sh [WORK]        WORK defaults to build/flow/run (emptied first)
#
# Leaves WORK/report/{sta_slow,sta_fast,layout}.rpt for benches/flow.py. Two threads.
# Cost: about 8 minutes wall and 11 minutes of CPU with two threads on this machine (run F in
# doc/blocks/flow.md, "Time"), most of it detailed routing and KLayout DRC. Exits non-zero if any
# step fails.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$(realpath -m "${1:-$ROOT/build/flow/run}")
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder holding sky130A}"
# WORK is emptied: only a folder under build/ or under the sign-off run's own folder is accepted
case "$WORK" in
  "$ROOT"/build/?*) ;;
  *) if [ -z "${SIGNOFF_DIR:-}" ] || [[ "$WORK" != "$(realpath -m "$SIGNOFF_DIR")"/?* ]]; then
       echo "run.sh: WORK must lie under $ROOT/build or \$SIGNOFF_DIR" >&2; exit 2; fi;;
esac

rm -rf "$WORK"
mkdir -p "$WORK/rtl" "$WORK/report"
# The RTL as it is now; a change in rtl/ during the run does not reach it.
cp "$ROOT"/rtl/*.sv "$WORK/rtl/"
(cd "$ROOT" && git rev-parse --short HEAD 2>/dev/null || echo unknown) > "$WORK/report/commit.txt"
(cd "$ROOT" && git status --porcelain -- rtl 2>/dev/null) > "$WORK/report/dirty.txt" || true

# The two Tcl hooks that flow/config.mk names (the reasons are there): the global router's layer
# capacities, and one access point per pin plus a 20 % antenna margin in the global-route step.
mkdir -p "$WORK/tcl"
cat > "$WORK/tcl/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-met5 0.2
set_routing_layers -clock  met3-met5
set_routing_layers -signal met1-met5
TCL
cat > "$WORK/tcl/pre_global_route.tcl" <<'TCL'
rename pin_access friar_stock_pin_access
proc pin_access {args} { friar_stock_pin_access {*}$args -min_access_points 1 }
rename repair_antennas friar_stock_repair_antennas
proc repair_antennas {args} { friar_stock_repair_antennas {*}$args -ratio_margin 20 }
TCL

export FRIAR_ROOT="$ROOT" FRIAR_WORK="$WORK"
ORFS=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK")
start=$(date +%s)
"${ORFS[@]}" finish > "$WORK/report/orfs.log" 2>&1 || { tail -40 "$WORK/report/orfs.log" >&2; echo "run.sh: the flow failed" >&2; exit 1; }
"${ORFS[@]}" drc >> "$WORK/report/orfs.log" 2>&1 || { tail -40 "$WORK/report/orfs.log" >&2; echo "run.sh: KLayout DRC failed" >&2; exit 1; }

RES="$WORK/results/sky130hd/friar_ctrl/base"
LIBDIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow fast; do
  # the Liberty of the flow's corner (flow/config.mk) and the extraction scaled 11 % up or down
  if [ $corner = slow ]; then lib=$LIBDIR/sky130_fd_sc_hd__ss_100C_1v60.lib; rc=1.11
  else                        lib=$LIBDIR/sky130_fd_sc_hd__ff_n40C_1v95.lib; rc=0.89; fi
  FRIAR_ODB="$RES/6_final.odb" FRIAR_LIB="$lib" FRIAR_RC="$rc" FRIAR_CORNER=$corner \
  FRIAR_SDC="$ROOT/flow/constraint.sdc" FRIAR_RULES="$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules" \
  FRIAR_OUT="$WORK/report" \
    openroad -no_init -threads 2 -exit "$ROOT/flow/sta.tcl" > "$WORK/report/sta_$corner.log" 2>&1 \
    || { tail -30 "$WORK/report/sta_$corner.log" >&2; echo "run.sh: timing at $corner failed" >&2; exit 1; }
done
# Area by module: the same RTL mapped with its hierarchy kept (yosys-slang, the platform's typical
# Liberty, as the flow's synthesis), since the flow flattens it and names only its flops by module.
LIB_TT="$FLOW_HOME/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
(cd "$WORK" && yosys -q -p "read_slang $(ls "$WORK"/rtl/*.sv | tr '\n' ' ') --top friar_ctrl --keep-hierarchy; \
   hierarchy -top friar_ctrl; synth -top friar_ctrl; dfflibmap -liberty $LIB_TT; abc -liberty $LIB_TT; \
   opt_clean; tee -q -o report/area_by_module.txt stat -liberty $LIB_TT") > "$WORK/report/area_by_module.log" 2>&1 \
  || { echo "run.sh: the hierarchical area map failed" >&2; exit 1; }
awk -v s="$start" -v e="$(date +%s)" 'BEGIN { printf "flow_minutes = %.1f\n", (e - s) / 60 }' > "$WORK/report/time.txt"
echo "run.sh: done in $WORK"
