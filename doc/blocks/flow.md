# flow: the logic through OpenROAD on sky130hd

The logic (`rtl/*.sv`, top `friar_ctrl`, doc/blocks/logic.md) goes through the stock
OpenROAD-flow-scripts of the machine (`$FLOW_HOME`, platform sky130hd) from RTL to a routed, filled
GDS, is timed at a slow and a fast corner with 5 % derates, and is checked for DRC, antenna and
unrouted nets. Rows: `flow_setup_slack` (≥ 0 ns), `flow_hold_slack` (≥ 0 ns), `flow_violations`
(0), judged on the `flow` bench.

| file | what |
|---|---|
| `flow/run.sh` | the one script: snapshot of `rtl/*.sv`, ORFS `make finish` and `make drc`, `flow/sta.tcl` at each corner, the area-by-module map |
| `flow/config.mk` | the ORFS design configuration (read through `DESIGN_CONFIG`) |
| `flow/constraint.sdc` | clocks, IO budgets, derates, crossings (each exception with its reason beside it) |
| `flow/sta.tcl` | timing of the routed block at one corner in a session of its own; at the fast corner also the antenna check, unrouted nets, area and die size |
| `benches/flow.py` | the `flow` command bench: runs `flow/run.sh`, or reads the reports of a run given as its argument |

    flow/run.sh [WORK]                   # WORK defaults to build/flow/run (emptied first)
    python3 benches/flow.py [WORK]       # runs the flow into WORK, or only reads WORK/report if it exists
    signoff sim CONFIG flow --corner tt_27C_1v80   # as the sign-off runs it (in $SIGNOFF_DIR/flow)

Nothing of ORFS is copied into the repository: the work folder (build/flow/..., or `$SIGNOFF_DIR/flow`
under sign-off) holds ORFS's objects, results, logs and reports, and `report/` holds this flow's
own: `sta_slow.rpt`, `sta_fast.rpt`, `paths_*.rpt`, `layout.rpt`, `antenna.rpt`,
`area_by_module.txt`, `commit.txt` (the commit the RTL came from) and `dirty.txt` (uncommitted
changes under rtl/ at the start).

## The flow

1. Synthesis: ORFS's own yosys script with the slang front end (`SYNTH_HDL_FRONTEND = slang`; the
   SystemVerilog needs no conversion), flattened, mapped for area (`ABC_AREA = 1`) on the
   platform's typical Liberty (tt, 25 °C, 1.80 V).
2. Floorplan: square core at 45 % utilisation, 4 µm to the die edge; tap cells, the platform's
   power grid; pins placed by the IO placer.
3. Placement (density 0.70 with one empty site kept on each side of every cell), buffering of
   ports and long nets, timing repair.
4. Clock trees for ref, ck16 and pclk (clkbuf_4 and clkbuf_8), then setup and hold repair at both
   corners (`SETUP_SLACK_MARGIN = 0.2` ns, `HOLD_SLACK_MARGIN = 0.05` ns).
5. Global routing with antenna repair (diodes, 20 % margin on the ratio; met1 at 20 % and met2 at
   70 % of their tracks for the global router), detailed routing (router seed 1, up to 64
   iterations, one access point a pin) with antenna repair after it, fill cells, metal fill, GDS
   (KLayout). The reasons are under "Routing cost"; `flow/run.sh` writes the two Tcl hooks that
   `flow/config.mk` names into the run's folder (`tcl/`).
6. `make drc`: the platform's KLayout DRC deck (145 rules) on the final GDS.
7. `flow/sta.tcl`, once per corner: reads `6_final.odb`, that corner's Liberty only and the
   committed SDC; extracts the routed wires with OpenRCX (the platform's rules, which are nominal)
   and scales the extracted R and C by 1.11 (slow) or 0.89 (fast), the kit's interconnect corners
   lying about 11 % from nominal; propagated clocks. Worst setup (with recovery and the max-delay
   bounds) and hold (with removal) slack, slew and capacitance violations.
8. A second yosys run maps the same RTL with its hierarchy kept (default abc script, typical
   Liberty) for the area by module, which the flat flow cannot give (only its flops keep their
   module in their names).

### Corners and derates

| corner | Liberty (kit `sky130_fd_sc_hd`) | RC | used for |
|---|---|---|---|
| slow | `ss_100C_1v60` | × 1.11 | setup; the flow repairs it (`CORNERS = slow fast`) |
| fast | `ff_n40C_1v95` | × 0.89 | hold; repaired too |

The specification's range is 1.71-1.89 V and −40-125 °C. The kit has no Liberty at 125 °C. The
slow view, ss at 100 °C and 1.60 V, trades 25 °C for a supply 0.11 V under the minimum; the
supply usually costs a logic gate more speed than that temperature does, so it is taken as the
pessimistic side, but no 125 °C view was there to compare it with. The fast view at 1.95 V lies over
the 1.89 V maximum (pessimistic for hold). On every cell and net delay: −5 % early, +5 % late (`set_timing_derate` in the SDC, so
the flow repairs with them too). Clock uncertainty 0.20 ns for setup, 0.05 ns for hold.

## Clocks and crossings (`flow/constraint.sdc`)

| clock | port | period | why |
|---|---|---|---|
| ref | ref_clk | 32 ns | the 31.25 MHz reference; both edges clock flops (bb, up, dn and a reference toggle are sampled on the falling edge) |
| ck16 | ck16 | 8.7 ns | oscillator / 16: 62.5 MHz in lock, but the band search runs every band; the ring's fastest point (ff, band 15, top of the vc window, 1841 MHz in doc/blocks/ring.md) gives 115 MHz. Timed also against the slow Liberty, which is pessimistic (the ring at ss tops out at 1200 MHz) |
| pclk | pclk | 20 ns | the APB clock at 50 MHz, as the logic bench runs it (the toggle synchronisers need ≥ 10 MHz) |

IO budgets: 30 % of the port's clock period lies outside the block, at most, and nothing at least.
APB inputs and prdata/pready/pslverr on pclk (6 ns each side); vc_hi, vc_lo (vcmon decides on the
reference's rising edge, 0.3-1.6 ns) and bb (0.46-1.02 ns after the later edge in lock) on ref, 9.6
ns; every output to the analog core on ref, 9.6 ns. Inputs driven by `buf_2`, outputs load 20 fF,
max transition 1.0 ns.

No clock groups and no full false paths between the clocks: each crossing ends on the first flop of
a synchroniser and gets `set_max_delay -ignore_clock_latency` with `set_false_path -hold`, so that it
stays bounded (the sign-off's rule for crossings). The SDC finds the synchronisers' first stages by
the names the RTL gives them (`meta` in friar_sync, `s1` in friar_evsync and refmon) among the
registers of the destination clock, and bounds each crossing by one period of the faster clock of
the pair:

| from → to | endpoints | bound | why that bound |
|---|---|---|---|
| ck16 → ref | `u_sgray.meta*` (the Gray count) | 8.7 ns | the 16 bits must land within one ck16 period of each other for a sample to read the count or its neighbour |
| ck16 → ref | `u_slost.meta` (ref_lost) | 8.7 ns | a level through two flops |
| ref → ck16 | `u_refmon.s1*` (the two reference toggles) | 8.7 ns | every edge seen within a ck16 period, inside the four-period watchdog |
| pclk → ref | `u_sctl.meta*`, `u_erl.s1`, `u_efs.s1` | 20 ns | control fields and their events; the event flips a pclk cycle after its data, so the data is settled first |
| ref → pclk | `u_sst.meta*`, `u_slk.meta*`, `u_e*.s1`, any other synchroniser into pclk | 20 ns | status bus, lock/reference lost, the event toggles |
| ck16 → pclk | `u_slk.meta*` (lock is gated by the watchdog) | 8.7 ns | as above |
| ref → pclk | `u_regs.fcount*` (no synchroniser) | 20 ns | the monitor count is held ≥ 16 reference periods after done and loaded three pclk edges after the done event |
| ck16 → ports | cp_en, pfd_rst, vc_set, lock | 8.7 ns + the port's 9.6 ns | the watchdog's override through one gate while the reference is lost (R8 asks for 0.3 µs) |
| rst_n → | the three reset synchronisers (u_rr, u_rc, u_rp) | 5 ns | release resynchronised in each domain |
| up, dn → | the half-period samplers bb_n/up_n/dn_n, the slip catcher's clear | 5 ns | asynchronous: they fall at the feedback edge, anywhere in the period |

Every port that the SDC does not name (the APB, the clocks, rst_n, up, dn) is taken as a
reference-domain port to or from the analog core, so a port added to the RTL is timed on the
reference until it is named. The endpoints above were first listed from the synthesised netlist
with every cross-clock path reported and no exception (none runs from pclk to ck16).
`flow/sta.tcl` checks each run for what would leave paths out: `check_setup` warnings (a port
without a delay, an unconstrained endpoint, a loop, a register with no clock) and cross-clock paths
that no max-delay bound covers. `benches/flow.py` fails the run, printing no slack, if either
count is not zero.

## The sign-off bench

The rows `flow_setup_slack`, `flow_hold_slack` and `flow_violations` read the `flow` bench, a command
bench with no corners:

    [[bench]]
    name = "flow"
    command = "python3 benches/flow.py"
    no_corners = "the flow times the logic at its own slow and fast Liberty corners (flow/config.mk) and prints the worst; no transistor corner bears on it"
    minutes = 60

It prints `setup_slack_ns`, `hold_slack_ns`, `violations`, `area_um2`, `die_width_um`,
`die_height_um`, `core_width_um`, `core_height_um` and `flow_minutes` as plain `name = number`
lines (the sign-off names them `flow.NAME`), and informative lines starting `flow:` (each corner,
each count, the masters and modules that hold the area). It exits non-zero, printing no figure, when
the flow fails, a report is missing or unreadable, a figure is not a finite number, or the timing
does not cover every path (above).

## Figures

**Run F** (the figures of record, with the routing settings of "Routing cost"): `python3
benches/flow.py build/run/flow_s3/final` in the working tree of commit b32482c (its RTL unchanged
since fd88d72, the RTL of the CI run; `flow/config.mk` and `flow/run.sh` as committed with this
note), 2026-12-21, 10:41-10:50 UTC, two threads, normal priority. Printed: `setup_slack_ns =
0.5732`, `hold_slack_ns = 0.0538`, `violations = 0`, `area_um2 = 39833.2`, `die_width_um =
287.69`, `die_height_um = 287.69`, `core_width_um = 279.22`, `core_height_um = 277.44`,
`flow_minutes = 8.1`.

| figure | slow (ss 100 °C 1.60 V, RC × 1.11) | fast (ff −40 °C 1.95 V, RC × 0.89) | printed (worst) | row |
|---|---|---|---|---|
| setup slack (with recovery and the max-delay bounds) | 0.573 ns (ck16: `u_cnt.bin[15]`) | 4.896 ns | `setup_slack_ns = 0.5732` | ≥ 0: met |
| hold slack (with removal) | 0.196 ns | 0.054 ns (removal at `u_dc.sel[3]`) | `hold_slack_ns = 0.0538` | ≥ 0: met |
| worst setup per clock: ref / ck16 / pclk | 5.249 / 0.573 / 0.676 ns (pclk: `prdata[1]`, the APB read) | 5.024 / 4.896 / 5.050 ns | | |
| worst hold per clock: ref / ck16 / pclk | 0.553 / 0.618 / 0.585 ns | 0.128 / 0.154 / 0.143 ns | | |
| slew, capacitance violations; check_setup warnings, crossings without a bound | 0, 0; 0, 0 | 0, 0; 0, 0 | | |
| router DRC, KLayout DRC (145 rules), antenna nets, unrouted nets | | | 0, 0, 0, 0 | `violations = 0`, ≤ 0: met |

Run S, `signoff sim signoff/friar_clock.toml flow` of commit e166141 (the bench in
`$SIGNOFF_DIR/flow`, at its lower priority), 11:03-11:11 UTC, routed to the same database as run F
(the same routed-stage checksum in ORFS's log) and printed the same figures, with `flow_minutes =
7.6` and 626 s of CPU in ORFS's steps (detailed routing 333 s, global routing 77 s, DRC 81 s).

Against the CI run of f5e2ce6 (the same RTL, the previous routing settings; README): setup 0.397 →
0.573 ns, hold 0.060 → 0.054 ns, violations 0 → 0, `area_um2` 39,599 → 39,833 µm² (+234 µm²,
+0.6 %: 113 clkbuf_8 in the clock trees, 109 in run D, and 10 antenna diodes; the padded
placement spreads the cells: 103 mm of routed wire instead of 88 mm), die 287.69 µm square in
both (the same `CORE_UTILIZATION` 45). The hold figure, the removal of the duty-cycle monitor's
reset at the fast corner, lies 4 ps over the flow's repair margin of 0.05 ns, as before.

**Run D** (the figures of record before the routing settings): `python3 benches/flow.py build/flow/run` in a clean export of
commit 0124c25 (`git archive HEAD rtl flow benches/flow.py` under build/run/flow/clean3/; its RTL
is that of commit 1630924, with the duty-cycle monitor), 2026-12-21, 05:23-05:37 UTC; the bench
ran `flow/run.sh` as it does under the sign-off. Printed: `setup_slack_ns = 0.7866`,
`hold_slack_ns = 0.0900`, `violations = 0`, `area_um2 = 39286.4`, `die_width_um = 286.39`,
`die_height_um = 286.39`, `core_width_um = 277.84`, `core_height_um = 274.72`,
`flow_minutes = 13.3`.

| figure | slow (ss 100 °C 1.60 V, RC × 1.11) | fast (ff −40 °C 1.95 V, RC × 0.89) | printed (worst) | row |
|---|---|---|---|---|
| setup slack (with recovery and the max-delay bounds) | 0.787 ns (ck16: `u_cnt.bin[15]`, the 16-bit count at 8.7 ns) | 4.864 ns | `setup_slack_ns = 0.7866` | ≥ 0: met |
| hold slack (with removal) | 0.270 ns | 0.090 ns (removal at `u_cnt.gray[3]`, the ck16 reset's release) | `hold_slack_ns = 0.0900` | ≥ 0: met |
| worst setup per clock: ref / ck16 / pclk | 5.289 / 0.787 / 1.356 ns | 5.034 / 4.864 / 5.011 ns | | |
| worst hold per clock: ref / ck16 / pclk | 0.514 / 0.642 / 0.384 ns | 0.119 / 0.162 / 0.102 ns | | |
| recovery / removal | 6.685 / 0.270 ns | 7.836 / 0.090 ns | | |
| slew, capacitance violations | 0, 0 | 0, 0 | | |
| check_setup warnings, crossings without a bound | 0, 0 | 0, 0 | | |
| router DRC markers (last iteration) | | | 0 | |
| KLayout DRC markers (145 rules, final GDS) | | | 0 | |
| nets breaking the antenna rule (final layout) | | | 0 | |
| unrouted nets | | | 0 | |
| | | | `violations = 0` | ≤ 0: met |

The tightest paths: the 16-bit count of ck16cnt at 8.7 ns and the slow Liberty; the APB read
(paddr through the read multiplexer of `regs.sv` to prdata, 6 ns outside on each side of the 20 ns
period), 1.36 ns; the ck16 reset's removal at the fast corner. The reference domain's worst setup
is the half-period sample of dn (input → `dn_n` at the falling edge, 5.3 ns to spare).

Other runs of the same flow, for comparison:

| run | command, sources | setup / hold slack (ns) | violations | area_um2 | die (µm) | minutes |
|---|---|---|---|---|---|---|
| W | `signoff sim build/run/flow/x.toml flow --corner tt_27C_1v80` (a copy of `signoff/friar_clock.toml` with the `flow` bench below added; the bench ran in `$SIGNOFF_DIR/flow`), 04:38 UTC; flow of 1ae16bd (setup repaired with no margin), the RTL of run D not yet committed | 0.7866 / 0.0900 | 0 | 39,286.4 | 286.39 | 12.9 |
| C | clean export of 5505625, 05:09 UTC: the RTL before the duty-cycle monitor | 0.5208 / 0.0495 | 0 | 38,026.5 | 281.15 | 12.1 |
| C0 | clean export of 1ae16bd, 04:53 UTC: C's RTL, setup repaired with no margin | 0.2087 / 0.0527 | 0 | 38,057.8 | 281.15 | 11.5 |

Run W routed to the same database as run D (same routed-stage checksum in ORFS's log), so the
flow is repeatable and gives under the sign-off what it gives alone. Without the duty-cycle
monitor the APB read path was the tightest (C0: 0.21 ns); the 0.2 ns setup margin of
`flow/config.mk` took it to 0.52 ns (C). The hold figure of C, 0.0495 ns, is the removal of the
reference reset at `u_sctl.meta[12]`, a few ps under the flow's repair margin of 0.05 ns.

## Area

Run F (the routing settings of "Routing cost", the CI run's RTL): `area_um2` **39,833 µm²**,
4,076 cells, die 287.69 × 287.69 µm (core 279.22 × 277.44 µm), the die of the CI run. The rest of
this section is run D's analysis; the module shares do not depend on the routing settings.

Placed standard cells with logic (`area_um2`: everything but taps, decaps and fillers; run D):
**39,286 µm²**, 3,972 cells, on a die of 286.39 × 286.39 µm (core 277.84 × 274.72 µm at 45 %
utilisation; taps, decaps and fillers take the other 37,042 µm² of the core). The flow's own yosys
mapping was about 34,900 µm²; the flow adds the clock trees (109 clkbuf_8, 1,500 µm²), hold delay
cells (106 clkdlybuf4s15_1, 1,061 µm², on the fast corner's input and reset-removal paths), port
buffers (buf_2) and repair. **The architecture's target for the logic, ≤ 5,000 µm², is missed
7.9 times** (area is not a row). The duty-cycle monitor adds 1,260 µm² placed (run D against C).

What dominates, by module (the hierarchical map of run D, `report/area_by_module.txt`: 32,977 µm²
in all, typical Liberty, before the flow's buffers). Flops are 58 % of it; the placed block holds
750 flops (696 dfrtp_1, 46 dfstp_1, 5 dfrtn_1, 3 dfrtp_4).

| module (instance) | µm² | share | flops' share of it | what holds it |
|---|---|---|---|---|
| pemon (u_pe) | 5,475 | 16.6 % | 38 % | the trim search, the 2048-period retrim counters (12-bit), the vote counters |
| regs (u_regs) | 4,771 | 14.5 % | 52 % | the registers, a 16-bit copy of the monitor count, the read multiplexer |
| band_search (u_bs) | 3,949 | 12.0 % | 43 % | a 16-bit count snapshot, two 8-bit counts, the comparisons against 2N |
| seq (u_seq) | 3,149 | 9.6 % | 43 % | the sequencer, its 11-bit period counter, the band and trim values it hands on |
| friar_sync u_sctl | 2,675 | 8.1 % | 100 % | the 53-bit control bus through two flops each |
| fmon (u_fmon) | 2,349 | 7.1 % | 49 % | two 16-bit counts and a 12-bit window counter |
| lock_det (u_ld) | 1,878 | 5.7 % | 41 % | a 16-bit snapshot and the window arithmetic |
| friar_ctrl's own cells | 1,612 | 4.9 % | 63 % | samplers, output flops, delta-sigma, Gray decode |
| friar_sync u_sst | 1,251 | 3.8 % | 100 % | the 25-bit status bus through two flops |
| ck16cnt (u_cnt) | 1,117 | 3.4 % | 69 % | the 16-bit count and its Gray copy |
| friar_sync u_sgray | 801 | 2.4 % | 100 % | the Gray count through two flops |
| dcmon (u_dc) | 788 | 2.4 % | 54 % | the duty-cycle monitor's successive approximation |
| the rest | 3,162 | 9.6 % | | health, refmon, u_sdc, u_slk, u_slost, twelve event and three reset synchronisers |

The synchronisers together (u_sctl, u_sst, u_sgray, u_sdc, u_slk, u_slost, the twelve event
toggles, the three reset synchronisers) are about 6,800 µm², a fifth; the 16-bit counts and their
snapshots (ck16cnt, fmon, band_search, lock_det, the copy in regs) hold most of the other flops.
The ways down that doc/blocks/logic.md names (capture the control fields once on a synchronised
update event instead of synchronising 53 bits continuously; 8-bit snapshots where the window fits;
fewer status bits) act on exactly these. Placement could also run denser than 45 % (not tried;
it shrinks the die but not the cells, and with the padding of "Routing cost" the placer already
sees 64 % of the core taken; the router's cost rises with the density).

## Time

CPU per step is read from the `Elapsed time ... CPU time: user U sys S` line that ORFS writes at
the end of each step's log (`logs/sky130hd/friar_ctrl/base/*.log`; user + sys below). The timing
sessions and the area map write no such line; they took about 10 s each in run D.

| step | CI (before) | run F (after) |
|---|---|---|
| synthesis (1_*) | 11 s | 12 s |
| floorplan (2_*) | 9 s | 10 s |
| placement (3_*) | 80 s | 54 s |
| clock trees (4_1) | 18 s | 20 s |
| global routing (5_1), of which pin access | 254 s, 217 s | 67 s, 30 s |
| detailed routing (5_2), of which pin access | 775 s, 187 s | 375 s, 34 s + 42 s |
| fill, GDS, final report (5_3, 6_1, 6_report) | 25 s | 30 s |
| KLayout DRC (6_drc) | 93 s | 99 s |
| **ORFS in all** | **1,266 s (21.1 min)** | **668 s (11.1 min)** |
| wall (`flow_minutes`) | 31.4 min, at a lower priority beside the other benches | 8.1 min, at normal priority, machine load about 8 |

"CI" is the clean-clone CI run of f5e2ce6 (its logs, two threads, niced beside the loop bench);
"run F" is `python3 benches/flow.py build/run/flow_s3/final` with the configuration of this note
at commit b32482c's RTL (two threads, 10:41-10:50 UTC; see "Routing cost" for run F2). CPU seconds
of the same pass vary by 20-60 % with the machine's load (the pin access of a0's database took
143 s in a session of its own and 167 s in a0's global-route step): compare counts (access
points, violations, passes) first.

## Routing cost

The CI run's flow took 21 minutes of CPU, four fifths of it in routing. What its logs show:

- **Global routing was not congested.** FastRoute's first pass left two gcells one track over
  (`congestion.rpt`), three of its thirty extra iterations removed that, and the final report has
  no overflow on any layer (met1 36 %, met2 33 %, met3 7 %, met4 5 %, met5 0 % of the derated
  tracks). The routing itself took 6 s; 217 of the step's 254 s were **pin access**, which ORFS
  runs before global routing and which the detailed router runs again (187 s): 13,280 cell pins,
  three access points searched for each on 150 unique instances (a profile of the search: most
  of its time goes to building a DRC worker for each candidate).
- **The detailed router's first pass left 1,645 violations, 80 % on met1** (825 shorts, 268
  spacing), then 784, 646, 43, 0: four passes of 107-167 s. sky130hd's pins are on li1 and every
  one lands on met1 through an mcon, between the met1 rails; the global router, which does not
  see those landings, handed over routes that put 42 mm of the 89 mm of wire on met1. Abutting
  cells put their landings side by side.
- Placement density is not the lever: at `PLACE_DENSITY` 0.52 instead of 0.60 (the cells spread
  over nearly the whole core) the first pass still left 1,556.

Attempts (each a run folder under `build/run/flow_s3/`, made with `make -C $FLOW_HOME finish drc`
on a copy of `flow/config.mk` with the change, one thread, except F and F2, which are
`python3 benches/flow.py build/run/flow_s3/NAME` with two threads; CPU in seconds, user + sys;
"passes" are the detailed router's violation counts after each pass):

| run | change, against the run above | pin access, global / detailed route | passes | global route, detailed route | ORFS in all (with DRC) |
|---|---|---|---|---|---|
| a0 | none (the CI's configuration) | 167 / 153 s | 1,645 (161 s), ... | 191 s, stopped | stopped |
| a1 | `PLACE_DENSITY` 0.52 | | 1,556 (153 s), 866 (126 s), ... | stopped | stopped |
| b1 | a0 with met1 adjusted 0.6, met2 0.3 (global router's demand on met1 5,794 → 4,302, met3 817 → 2,245) | 185 s / | 1,059 (79 s), ... | stopped | stopped |
| b2 | b1 with one access point a pin (`-min_access_points 1`) | 41 / 37 s | 1,051, 339, 266, 1, 0; then one antenna: second pin access (45 s) and passes 14, 0 | 64, 312 s | 539 s |
| b3 | b2 with met1 adjusted 0.8 (met1 demand 2,353, met3 3,912) | 48 / 36 s | 928, 239, 172, 6, 3, 0 | 76, 202 s | 451 s |
| b4 | b3 with a 20 % margin on the antenna ratio in the global-route repair | 41 / 53 s | 892, 240, 153, 6, 3, 0 | 72, 280 s (load 8-9) | 504 s |
| b5 | b3 with one site of padding each side, `PLACE_DENSITY` 0.70 | 38 / 35 s | 705 (met1 shorts 113), 107, 91, 4, 4, ... | stopped | stopped |
| F | b4 with b5's padding (two threads, through the bench) | 30 / 34 s | 722, 106, 83, 3, 3, 0 (the last a "stubborn tiles" pass, 81 s); then 3 antennas: second pin access (42 s), passes 4, 0 | 67, 375 s | 668 s |
| F2 | F with the global-route repair by diodes only (not kept) | 35 / 36 s | 741, 94, 70, 3, 3, 0 (stubborn tiles 91 s); then 2 antennas: second pin access (37 s), passes 20, 1, 1, 0 | 70, 377 s | 665 s |

What each change does:

1. **One access point a pin** (`-min_access_points 1`: `DETAILED_ROUTE_ARGS` for the detailed
   router; a `PRE_GLOBAL_ROUTE_TCL` hook for the global-route step's `pin_access`, which the stock
   script calls with no way to add it) cuts pin access from about 150 s to about 40 s each time,
   and the router's first pass from 79 s to 28 s (b1 → b2) with the same violations: the maze
   search has fewer targets. Both calls take the same setting, so the global router steers to
   the points the detailed router lands on. 6 pins of 13,280 have no access point either way
   (`#stdCellPinNoAp = 6`, as before); the router ends clean.
2. **met1 left to the pins.** `FASTROUTE_TCL` (the platform's own file sets 0.2 on every layer)
   adjusts met1 by 0.8 and met2 by 0.3: the global router routes horizontal runs on met3 and the
   first pass leaves 928 violations instead of 1,645. Clocks stay on met3-met5, signals on
   met1-met5.
3. **One empty site each side of every cell** (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT` and
   `..._DETAIL_PLACEMENT` = 1): no two cells' pins abut; met1 shorts after the first pass 113
   instead of 260, and the fourth pass takes 8 s instead of 49 s (b5 against b3). The placer counts the padding
   (64 % of the core taken instead of 49 %), so `PLACE_DENSITY` goes from 0.60 to 0.70. The core
   and die are those of the CI run (`CORE_UTILIZATION` 45, die 287.69 µm square).
4. **Antennas before the detailed router.** A violation left after detailed routing costs a
   second pin access and a second routing round (b2: about 65 s; F: about 95 s). The global-route
   repair works with a 20 % margin on the ratio (b4: none left after detailed routing, b3 without
   the margin none either, b2 one); F still had three. F2 tried diodes only (no jumpers, the
   layer changes the detailed router need not keep) and still had two, at the same cost (665 s
   against 668 s), with 7 µm² more of cells: not kept. The cause of those few is open.

The target of about 6 minutes of CPU for the whole flow is not reached: run F took 668 s of CPU
in ORFS (11.1 minutes, against 21.1 in the CI run; ORFS's steps alone, without the two timing
sessions and the area map). What is left is mostly fixed: KLayout's DRC deck (75-99 s, every rule kept), two pin accesses (about 35 s
each), the router's passes, placement and clock trees with their repairs at two corners.
One thread instead of two was not run through the whole flow; the single-thread runs' pass times
are those of F's two threads within the load's noise (pin access 35 s against 34 s, first pass
40 s against 44 s, b5 against F), so it would save little CPU. Not tried: a smaller die, and the
RTL's own cell count (4,076 cells, 750 flops), which sets the number of pins.

## Failures met (cause → fix)

1. **The watchdog's bound to the ports read −2.4 ns.** Cause: a `set_max_delay` to an output port
   counts the port's output delay, so 8.7 ns less the 9.6 ns outside left nothing. Fix: the bound is
   one ck16 period on top of the outside's 30 % of the reference period.
2. **up, dn and rst_n left unconstrained endpoints** (`check_setup`: inputs missing a delay, and
   `up_n`, `dn_n` unconstrained). Cause: a max-delay bound alone does not count as a constraint
   there. Fix: an input delay of 0 on the reference, with the bounds replacing its timing.
3. **The RTL grew ports and a synchroniser during the work (the duty-cycle monitor: dc_cmp, dc_sel,
   u_sdc, u_e9), and the first SDC, which named every port and synchroniser, left them out**: dc_cmp
   had no input delay, dc_sel no output delay, and u_sdc was timed on the edges of ref and pclk, 4 ns
   apart. The flow still printed slack for what it timed; once the SDC covered them, that layout
   showed −0.61 ns of hold at dc_cmp, which the flow had never repaired. Fix: ports the SDC does not
   name are reference-domain core ports; synchronisers are found by their first-stage names and
   their clock; `flow/sta.tcl` counts `check_setup` warnings and cross-clock paths without a bound,
   and the bench fails on either.
4. **The per-clock worst slacks named the wrong path.** Cause: `find_timing_paths -to [get_clocks
   C]` returns a path of the first group it meets, not the worst. Fix: `-path_group C
   -sort_by_slack`. (A group name with a space, OpenSTA's "path delay", is not taken by
   `-path_group`, so the max-delay bounds are reported inside their capturing clock's group.)
5. **OpenSTA's fanout-violation count crashed the timing session** (signal 11 in CheckFanouts): the
   kit's Liberty sets no fanout limit. Fix: slew and capacitance are counted, fanout not.
6. **A run of `flow/run.sh` died with a syntax error when the script was edited while it ran**:
   bash reads a script as it executes it. The flow's scripts are not changed under a running flow.

7. **The flow took 31 minutes wall and 21 of CPU in the CI run, and was taken for congestion.**
   Cause: pin access, run twice with three access points a pin (about 150 s each), and met1 crowded
   by the li1 pins' landings (1,645 violations after the router's first pass, 80 % on met1); the
   global router itself had no overflow and took 6 s. Fix: one access point a pin, met1 and met2
   adjusted for the global router, one site of padding each side of every cell ("Routing cost").
8. **A violation of the antenna rule left after detailed routing cost a second routing round**
   (b2: one, F: three). Cause: the global-route repair fixes a net to the exact ratio, or by a
   jumper that the detailed router need not keep. Fix: 20 % margin on the ratio and diodes only
   in that repair.
9. **CPU seconds of a run are not repeatable to better than 20-60 %** under the machine's load
   (the pin access of one database 143 s and 167 s; b4's passes took 30-60 % more than the
   near-identical passes of b3). Fix: attempts are compared by counts (access points, violations, passes),
   and each figure here names its run.

## Not run, open

- The flow's CPU is 11 minutes (run F), not the 6 that were aimed at. Left in it: KLayout DRC
  (75-99 s), two pin accesses (about 35 s each), the router's passes (about 180 s with two
  threads), a "stubborn tiles" pass for the last three violations (81 s in F, 91 s in F2) and a
  second routing round for the antenna violations the detailed routes leave (F: 3, F2: 2, after
  a 20 % margin in the global-route repair, and in F2 with diodes only).
- LVS: the flow's `make lvs` fails as installed; LVS of the logic goes through Magic and netgen and
  is not done. No gate-level simulation of the routed netlist; no IR-drop figure beyond ORFS's own
  report.
- The sign-off's own timing (configuration kind `block`) does not run on this block: the
  configuration is of kind `models`, and its rows take the flow's figures. The IO budgets here count
  from the ideal clock at the port, not from the mean clock arrival at the registers that the
  sign-off's block timing uses, and the SDC is not read again between the clock trees and the
  timing repair.
- No 125 °C Liberty: the slow corner is ss at 100 °C and 1.60 V (above).
- The extraction is the platform's nominal OpenRCX rules scaled by ±11 %, not the kit's corner rule
  decks.
- ORFS's pin access finds no access point for 6 standard-cell pins (`#stdCellPinNoAp = 6` in the
  routing logs); the router still ends with 0 violations and no unrouted net, and KLayout's deck
  finds nothing.
- Hold ends near the flow's repair margin of 0.05 ns (run D 0.090 ns, run C 0.0495 ns: reset
  removal at the fast corner): met, and the margin is what keeps it positive; `HOLD_SLACK_MARGIN`
  is the knob if a change of the RTL brings it near zero.
