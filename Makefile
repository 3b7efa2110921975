# ---- Makefile  build, benches and sign-off entry points ------------------------------------------

SHELL      := /bin/bash
CONFIG     := signoff/friar_clock.toml
CORNERS    := tt_27C_1v80 ss_125C_1v71 ff_m40C_1v89
CELLS      := ring div4_tspc div678 div4_mon pfd bbpd cp bias ssc cp_mim vcset vcmon outbuf dcmon
NETLISTS   := $(CELLS:%=build/netlists/%.spice)
KIT        := $(CORNERS:%=build/kit/%.spice)
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON     ?= python3
OSCRUN     := build/signoff/friar_clock.sim.osc/spec/osc/tt_27C_1v80
BLOCK_BENCHES := $(wildcard benches/blocks/*_tb.sp)

.PHONY: all setup netlists kit lock lock-corners test plots blocks equations behavioural model logic crossings flow layout layout-plot selftest datasheet model-plots dcmon-plot clean

all: lock

# Tools this project needs on the machine, and the Python packages its scripts import.
setup:
	@for t in ngspice xschem signoff verilator iverilog yosys; do command -v $$t >/dev/null || { echo "setup: $$t is not installed (see README)"; exit 1; }; done
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/sky130A" || { echo "setup: PDK_ROOT must name the folder holding sky130A"; exit 1; }
	@$(PYTHON) -c 'import numpy, scipy, matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy matplotlib
	@mkdir -p "$${HOME:-/tmp}/.xschem"

kit: $(KIT)
build/kit/%.spice: tools/kit_header.sh
	tools/kit_header.sh $* build/kit

netlists: setup $(NETLISTS)
build/netlists/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlists "$${HOME:-/tmp}/.xschem"
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlists --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }

# The main job: the whole transistor loop alone at the typical corner, from a preset band with a
# 2 ns phase error, until it locks (the lock bench); its figures and the lock plot.
lock: netlists
	set -o pipefail; signoff sim $(CONFIG) lock --corner tt_27C_1v80 | tee build/lock.txt
	$(PYTHON) benches/plot_lock.py build/signoff/friar_clock.sim.lock/spec/lock/tt_27C_1v80/lock_wave.txt doc/plots/lock_tt.png

# The whole transistor loop at ss and ff, 3.1 us from the operating point at two fixed trim codes
# either side of its balance (outside CI, about 20 minutes a corner with the two codes side by
# side): build/lock_corners/CORNER/summary.json, recorded in doc/blocks/run_a.md.
lock-corners: netlists kit
	set -o pipefail; bad=0; for c in ss_125C_1v71 ff_m40C_1v89; do \
	  $(PYTHON) benches/lock_corners.py $$c | tee build/lock_corners_$$c.txt || { echo "lock-corners: $$c failed"; bad=1; }; \
	done; exit $$bad

# The project's test: the sign-off runs of the loop and of the drawn cell, side by side on the
# 8 cores; each output ends in its verdict (build/test-friar_clock.txt, build/test-cp_ssc.txt).
test: netlists layout
	@signoff run signoff/cp_ssc.toml -j 2 > build/test-cp_ssc.txt 2>&1 & cell=$$!; \
	signoff run $(CONFIG) -j 6 > build/test-friar_clock.txt 2>&1; loop=$$?; \
	wait $$cell; cellst=$$?; \
	cat build/test-cp_ssc.txt; echo; cat build/test-friar_clock.txt; \
	test $$loop -eq 0 -a $$cellst -eq 0

# The self-test report: the health registers on the RTL around the real-number models, each corner
# and ratio (build/selftest/report.md, doc/selftest.md). Exit 2: a run could not run; 1: an item failed.
selftest: setup
	$(PYTHON) tools/selftest.py

# The datasheet (doc/datasheet.md) from a sign-off run's table; fails if that table is missing.
RUN ?= build/signoff/friar_clock
datasheet: setup
	$(PYTHON) tools/datasheet.py --from $(RUN)

# The drawn pump-and-sensing cell: its schematic netlist for LVS (the cells' wire-load estimates
# left out: lvs_ignore), its GDS from the Magic script (about 10 s), and Magic's antenna check on
# its extraction, which fails the layout on any violation.
build/netlists/cp_ssc.spice: xschem/cp_ssc.sch xschem/cp_ssc.sym xschem/cp.sch xschem/ssc.sch xschem/cp_mim.sch
	@mkdir -p build/netlists "$${HOME:-/tmp}/.xschem"
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlists --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' $<
build/layout/cp_ssc.gds: layout/cp_ssc.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cp_ssc.tcl > build/layout/draw.log 2>&1 || { tail -20 build/layout/draw.log; exit 1; }
build/layout/antenna.log: build/layout/cp_ssc.gds
	@mkdir -p build/layout/antenna
	printf 'gds read ../cp_ssc.gds\nload cp_ssc\nextract do local\nextract all\nantennacheck\nquit -noprompt\n' > build/layout/antenna/run.tcl
	cd build/layout/antenna && magic -dnull -noconsole -rcfile $(MAGICRC) run.tcl > ../antenna.tmp 2>&1
	@grep -q 'antennacheck finished' build/layout/antenna.tmp || { echo "layout: the antenna check did not finish (build/layout/antenna.tmp)"; exit 1; }
	@if grep -q 'Antenna violation' build/layout/antenna.tmp; then grep 'Antenna violation' build/layout/antenna.tmp | head; echo "layout: antenna violations"; exit 1; fi
	mv build/layout/antenna.tmp $@
	@echo "layout: antenna check clean"
layout: netlists build/netlists/cp_ssc.spice build/layout/antenna.log

# The layout plot, from the GDS of this build.
layout-plot: layout
	$(PYTHON) tools/plot_layout.py build/layout/cp_ssc.gds doc/plots/cp_ssc_layout.png

# The model's plots from a sign-off run (RUN, named by RUNNAME): the jitter transfer at ss and ff
# from each model bench's fitted parameters, and the phase noise by source from the ss model bench's
# noise budget. A missing file stops the target before any plot is written.
RUNNAME ?= $(RUN)
MODELRUN = $(RUN)/spec/model
model-plots: setup
	@for f in $(MODELRUN)/ss_125C_1v71/model/params.txt $(MODELRUN)/ff_m40C_1v89/model/params.txt \
	  $(MODELRUN)/ss_125C_1v71/model/noise/noise_budget.json; do \
	  test -s $$f || { echo "model-plots: $$f is missing; the committed plots are left as they are"; exit 1; }; done
	$(PYTHON) model/loop.py $(MODELRUN)/ss_125C_1v71/model/params.txt --plot doc/plots/model_transfer_ss.png --run "$(RUNNAME)" > /dev/null
	$(PYTHON) model/loop.py $(MODELRUN)/ff_m40C_1v89/model/params.txt --plot doc/plots/model_transfer_ff.png --run "$(RUNNAME)" > /dev/null
	$(PYTHON) model/noise.py --replot --rundir $(MODELRUN)/ss_125C_1v71/model/noise --plot doc/plots/phase_noise_ss.png --run "$(RUNNAME)"

# The duty-cycle monitor's bench at the three corners (13-15 min each, side by side, one thread each)
# and its plot, doc/plots/dcmon_error.png (RUNNAME names the run on the plot's caption in dcmon.md).
DCMONRUN := build/run/dcmon
dcmon-plot: netlists kit
	@mkdir -p $(DCMONRUN)
	@set -e; for c in $(CORNERS); do \
	  sed 's#^\.include build/kit/tt_27C_1v80\.spice#.include build/kit/'$$c'.spice#' benches/blocks/dcmon_tb.sp > $(DCMONRUN)/dcmon_tb_$$c.sp; \
	  grep -q "build/kit/$$c.spice" $(DCMONRUN)/dcmon_tb_$$c.sp || { echo "dcmon-plot: no kit include to set in dcmon_tb.sp"; exit 1; }; done
	@pids=""; for c in $(CORNERS); do ngspice -b $(DCMONRUN)/dcmon_tb_$$c.sp > $(DCMONRUN)/$$c.log 2>&1 & pids="$$pids $$!"; done; \
	  st=0; for p in $$pids; do wait $$p || st=1; done; test $$st -eq 0 || { echo "dcmon-plot: a run failed ($(DCMONRUN)/*.log)"; exit 1; }
	$(PYTHON) benches/plot_dcmon.py doc/plots/dcmon_error.png $(DCMONRUN)/tt_27C_1v80.log:tt $(DCMONRUN)/ss_125C_1v71.log:ss $(DCMONRUN)/ff_m40C_1v89.log:ff

# The logic through the OpenROAD flow on sky130hd (12-15 min wall, two threads) and its figures.
flow:
	flow/run.sh build/flow/run
	$(PYTHON) benches/flow.py build/flow/run

# Tuning curves at tt (the osc bench) and the lock transient.
plots: netlists
	signoff sim $(CONFIG) osc --corner tt_27C_1v80
	$(PYTHON) benches/plot_tuning.py $(OSCRUN)/run.log doc/plots/tuning_tt.png
	$(MAKE) lock

# Each block on its own bench at tt (outside sign-off): prints each bench's figures.
blocks: netlists kit
	@mkdir -p build/blocks
	@set -e; for b in $(BLOCK_BENCHES); do echo "== $$b"; ngspice -b $$b > build/blocks/$$(basename $$b .sp).log 2>&1 || { echo "$$b failed"; tail -20 build/blocks/$$(basename $$b .sp).log; exit 1; }; grep -E '^[A-Za-z0-9_]+ = ' build/blocks/$$(basename $$b .sp).log; done

# The model bench alone at one corner (CORNER=tt_27C_1v80 by default), and the logic bench.
CORNER ?= tt_27C_1v80
model: netlists
	signoff sim $(CONFIG) model --corner $(CORNER)

logic: setup
	$(PYTHON) benches/logic.py

# Each block's shortest bench at the crossings of process, temperature, supply and passives
# (outside CI); results in doc/crossings.md.
crossings: netlists
	benches/crossings.sh

# The loop as architecture.md's equations, and the clocked behavioural loop.
equations: setup
	$(PYTHON) benches/loop_eq.py build/run/equations

behavioural: kit
	@mkdir -p build/run/behavioural
	ngspice -b benches/loop_beh.sp

clean:
	rm -rf build
