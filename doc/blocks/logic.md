# logic: friar_ctrl, the clock generator's control logic

Sources: `rtl/*.sv` (synthesisable SystemVerilog, one module a file, top `friar_ctrl`).
Bench: `benches/logic.py` (the `logic` command bench: `tb/tb_loop.sv` + `tb/tb_cases.svh` in
Verilator around the real-number models of `model/rnm/`, and `tb/tb_reset.sv` in Icarus).
Lock time for the model bench: `tb/lock_time.py`. Status: RTL and bench complete at the model
level; placed and routed by the OpenROAD flow on sky130hd (doc/blocks/flow.md); no gate-level
simulation.

## Clock domains and crossings

| domain | clock | holds |
|---|---|---|
| ref | reference, 31.25 MHz | `seq`, `band_search`, `lock_det`, `pemon`, `fmon`, `health`, the outputs to the analog core |
| ck16 | oscillator / 16 (47-62 MHz locked) | `ck16cnt` (Gray count), `refmon` (alive while the reference is not, R8) |
| pclk | APB clock | `regs` |

A catcher flop, set at a falling reference edge while up is high and cleared asynchronously when
up falls, shows a cycle slip at the next rising edge (two flops behind it on the rising edge).

Crossings: the ck16 count goes to ref as Gray code through two flops (a sample is the count or its
neighbour, never a mix); levels and quasi-static buses (control fields, status) through two-flop
synchronisers (`friar_sync`); events (ratio write, relock, monitor start; loss of lock, flags) as
toggles (`friar_evsync`); the reference's edges reach `refmon` as two toggles (one flips on each
rising, one on each falling edge, so a change arrives every 16 ns). `rst_n` resets every flop
asynchronously and is released per domain by `friar_rstsync`; it is also the APB PRESETn.
`refmon`'s `ref_lost` (a ck16 flop) is ORed straight into `pfd_rst`, `vc_set` and the lock output
and ANDed into `cp_en`, so it acts while the reference domain is frozen. bb, up and dn are sampled
on the reference's falling edge (mid-period) and again on its rising edge.

## Ports

| port | dir | domain | meaning |
|---|---|---|---|
| rst_n | in | async | power-on reset, active low (also APB PRESETn) |
| ref_clk | in | ref | reference (ref_in) |
| ck16 | in | ck16 | oscillator / 16 (pll_core `ck16`) |
| bb | in | ref | bang-bang flop at the detector inputs, 1 when fb is late (pll_core `bb`) |
| up, dn | in | ref | the PFD's up and dn (for rule C1 and the slip detection; pll_core ports up, dn) |
| vc_hi, vc_lo | in | ref | vcmon comparators, clocked by the reference (vc > 1.15 V, vc < 0.55 V) |
| pclk, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | pclk | APB (AMBA 3) slave |
| prdata[31:0], pready, pslverr | out | pclk | APB; pready is always 1 |
| en | out | ref | bias, ring, dividers and sensing circuit on (pll_core `en`) |
| band[3:0] | out | ref | oscillator band, 15 fastest (band3..band0) |
| trim[9:0] | out | ref | sensing-current trim, 512 = mid (t9..t0) |
| dsm | out | ref | first-order delta-sigma bit of TRIM's 4-bit fraction (0 at reset) |
| r1, r0 | out | ref | ratio: 00 N = 24, 01 N = 28, 10 N = 32; changes only while the loop is open |
| cp_en | out | ref / ck16 | pump on; low while parked or the reference is lost |
| pfd_rst | out | ref / ck16 | PFD held in reset while parked or the reference is lost |
| vc_set | out | ref / ck16 | vc parked at 0.85 V (vcset) and the sensing circuit's share switch open |
| lock | out | ref / ck16 | lock indication: only after the trim (rule C2); low while the reference is lost |

## Registers (APB, byte addresses)

A refused access (unknown or unaligned address, a write to a read-only register, an illegal value,
any reserved bit set) returns pslverr, changes nothing and sets FLAGS.illegal.

| addr | name | access | fields (reset) |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] en (0): set only once VDD is within 1.71-1.89 V, after which the bias needs its start-up time (the 32-period bias wait); [1] stored: first lock from BAND/TRIM, no band search (0); [2] around: trim search ±2^k around the present code instead of a full search (0); [6:3] k (3); [7] policy: 1 relock when vc nears an edge, 0 report only (0); [8] retrim_en (1); [9] relock: write 1 to relock from band search (reads 0) |
| 0x04 | RATIO | RW | [1:0] 00 N = 24, 01 N = 28, 10 N = 32 (10); 11 refused; a write relocks from band search |
| 0x08 | BAND | RW | [3:0] stored band (8), used with CTRL.stored |
| 0x0C | TRIM | RW | [9:0] stored trim (512); [19:16] delta-sigma fraction on dsm (0) |
| 0x10 | STATUS | RO | [0] lock; [3:1] state (0 off, 1 bias, 2 band search, 3 closing, 4 trim, 5 locked, 6 failed, 7 parked); [7:4] band; [17:8] trim; [18] reference lost; [19] vc_hi; [20] vc_lo; [21] calibration failed; [23:22] ratio in use; [24] monitor busy |
| 0x14 | FLAGS | W1C | sticky: [0] loss of lock; [1] reference lost; [2] vc high; [3] vc low; [4] trim at an end; [5] band at an end; [6] calibration failed; [7] illegal access; [8] a retrim was made; [9] the duty cycle left 45-55 % while locked |
| 0x18 | FMON | RW | [11:0] window W in reference periods, 16-2048 (2048); [12] continuous (0); [13] start (write 1, reads 0) |
| 0x1C | FMON_CNT | RO | [15:0] ck16 count over W; [16] valid: a window ended since the last start. f = count · 16 · fref / W |
| 0x20 | SELFTEST | RO | [31:24] 0xA5; [23:21] state; [20] lock; [19:16] band; [15:6] trim; [5] calibration failed; [4] trim at an end; [3] band and trim both at an end; [2] vc_hi; [1] vc_lo; [0] reference lost |
| 0x24 | DEADBAND | RW | [10:0] retrim dead band in bb counts over 2048 periods (768: retrim when ≥ 1793 or ≤ 255 of 2048 read one way); > 1023 refused |
| 0x28 | COUNTS | RO | [7:0] relocks; [15:8] retrims (both saturate at 255) |
| 0x2C | DUTY | RO | [4:0] the duty-cycle monitor's code c (clk_out's duty between 34 + c and 35 + c %, read as 34.5 + c %); [5] valid; [6] outside 45-55 % (c ≤ 10 or c ≥ 21), live (rtl/dcmon.sv, doc/blocks/dcmon.md) |

## Blocks

- `seq`: OFF → BIAS (en, 32 periods, vc parked) → BAND (band search) → CLOSE (pump on, PFD out of
  reset; waits for the first good frequency window, R2) → TRIM (trim search) → LOCKED (trim held,
  dead-band retrim). A ratio write, CTRL.relock, a loss of lock, a returning reference (PARK, R8)
  and, with CTRL.policy, vc near an edge (R7) start again from band search. A trim search that ends
  at an end of its range steps the band one toward it (trim at 1023: one band faster) and searches
  again; a second end in the same calibration, or a band already at its end, is FAIL: the loop stays
  closed, lock is never raised, calibration-failed is set. No good window within 1024 periods after
  closing, or no two good windows in a row within 1024 periods after the trim search: band search
  again, at most three times, then FAIL.
- `band_search`: four binary steps from band 8, each counting ck16 over 32 periods against 2N;
  then the one band of the final pair not yet counted; keeps the nearer count (R4). 4-5 counts.
- `lock_det`: windows of 64 periods, the first 32 periods after the loop closes (acquisition);
  good when the count is within ±1 of 4N and no slip (up high from a falling reference edge
  through the next rising one: fb missed a period; a dn slip moves the count by N/16 and fails the
  window); lock after two good windows in a row; once reported locked, a miss or a slip is
  a loss of lock (sticky flag, relock).
- `refmon` (ck16): four ck16 periods with no reference edge raise ref_lost; 16 edges in a row
  without a gap clear it (R8).
- `pemon`: each decision waits for the loop to settle (31 periods after a step of ≥ 64 codes, 16
  after 8-32, 8 after 1-4, 2 before the first decision), then takes 8 votes. Rule C1: a vote is the PFD's when up or dn is still
  high at the reference's falling edge (error over half a period), else bb's; any PFD vote in a
  decision's window decides it by the PFD's majority. fb late → trim up. Full search: from 512 in
  steps 256 … 1, then a walk of one code (at most 6) while the decisions keep the last direction,
  stopping at the first reversal. Around a code: steps 2^k … 1 and the same walk. Then held; while
  locked, one code of retrim only when bb over 2048 periods is one-sided beyond DEADBAND (R6).
- `fmon`: ck16 count over W periods (16 ≤ W ≤ 2048), one window or continuous.
- `health`: vc_hi or vc_lo for 16 periods in a row while locked → one vc-edge event per episode
  (flag; relock with the policy bit).
- `regs`: the APB slave and the sticky flags. The self-test word is made in the pclk domain.

Rule C2 as built: lock rises when the trim search has ended and the lock detector holds two good
windows; `lock_us` is measured to that edge. **Rule C1 as built takes the PFD's sign while the error
exceeds half a reference period (T_ref/2), not T_ref/4**: the logic has no clock finer than the
reference's two edges, and up or dn still high at the falling edge is the one threshold it can see.
bb's sign holds up to T_ref/2 less the flop's offset (≤ 30 ps), so the margin the rule asked for is
thin near T_ref/2; a quarter-period tap (a delayed reference, or the sign from the transistor PFD)
would give the rule's threshold.

## Figures

Run: `python3 benches/logic.py` (parameter file `tests/cases/params_tt.txt`, the typical corner
written from the first cut's notes, not fitted), sources of commit 18ac27e. Every case passed: `failures = 0`,
`fmon_error_pct = 0.0061`. Cost: 35-49 s wall (41 s of CPU, about 30 s of it the Verilator compile,
two make jobs), two cases at a time.

| case | what it does | result |
|---|---|---|
| lock_24, lock_28, lock_32 | lock from the enable write; lock ≤ 20 µs, phase error after trim ≤ 100 ps, vc within 0.2 V of 0.85 V, STATUS agrees, trim not at an end | pass: lock 16.83 / 17.92 / 16.29 µs (trim search 8.2 / 9.3 / 7.7 µs of it); band 7 / 10 / 12; trim 556 / 542 / 587; vc 0.891 / 0.880 / 0.918 V; phase before trim 1632 / 1154 / 2811 ps, after −23.8 / +24.2 / −14.6 ps |
| ref_stop | reference stopped 3 µs while locked (R8) | pass: pfd_rst, cp_en low, vc_set, lock low within 0.3 µs; STATUS not locked; flag set, sticky, cleared by W1C; ring runs with vc at 0.85 V; relock 15.5 µs after the reference returns |
| ref_stop_cal | reference stopped 2 µs in the band search, and again 2 µs in the trim search | pass: parked both times (pfd_rst, vc_set, pump off, no lock); locks 15.6 µs after the second return |
| ref_late_start | reference arrives 10 µs after enable | pass: no lock before it; lock 16.3 µs after it arrives |
| ref_late_edge | one reference edge 12 ns late while locked | pass: not taken as lost; no loss of lock; locked, 14.6 ps, 20 µs later |
| ref_glitch | 16 periods with an extra 1 ns notch | pass: loss of lock flagged and relocked; lock never shown at a wrong frequency |
| c1_far_error | Issc 38 % low, trim twice as strong: before the trim fb is late by more than half a period, where bb reads the wrong sign (rule C1) | pass: up high at the falling edge at the trim's start; lock 16.3 µs; phase after trim within 100 ps. The RTL before commit a9b098a never locked here (failures, 8) |
| cal_fail | Issc 45 % high, trim moving it only ±2 % | pass: the full search ends at code 0 in band 12, the band steps to 11 and the search ends at 0 again; FAIL state, calibration-failed and trim-end flags; lock never raised in 80 µs |
| drift_relock | −40 → 125 °C over 120 µs after lock, policy relock (R7) | pass: vc-high flagged, 2 relocks, locked at the end with vc inside the window; phase at the end 4.9 ns (printed: see failures, 5) |
| drift_report | the same, policy report | pass: vc-high flagged, no relock on it; the lock was lost later (flagged) and relocked; band-at-end flagged (the model's ring at 0.82 of its tt speed reaches 991 MHz in band 15 at 0.85 V); phase −21.8 ps at the end |
| drift_supply | 1.89 → 1.71 V over 100 µs after lock | pass: stays locked, no loss-of-lock or vc flag (the retrim flag is set: the trim followed); vc 1.009 V at the end |
| drift_slow | Issc +2 % over 2 ms after lock, 10 ps rms jitter on bb | pass: worst phase 60.9 ps, trim 585 → 566 by retrims, lock held |
| retrim_centred | phase centred on the flop, 10 ps rms jitter, three 2048-period windows (R6) | pass: no retrim |
| retrim_offcentre | the flop reads the phase 30 ps late | pass: exactly one retrim, upward (585 → 586), then none |
| ratio_write | RATIO 32 → 24 while locked | pass: lock falls within 1 µs, relocks at N = 24 in 15.8 µs, phase within 100 ps |
| stored_cal | BAND and TRIM written (the full search's code + 6), CTRL.stored | pass: lock in 7.1 µs, no band search, trim 586 (full search 587) |
| illegal_regs | ratio 3, window 8 and 4096, dead band 2000, band 16, write to STATUS, unknown and unaligned address, reserved CTRL bit | pass: each refused with pslverr, nothing changed, flag set and cleared; SELFTEST signature |
| fmon | output forced to 750, 800, 875, 950, 1000 MHz; W = 2048 | pass: errors 0.0000, 0.0061, 0.0000, 0.0051, 0.0000 %, each result 66.6 µs after its start |
| params_missing_key | a parameter file without kv2_7 | pass: the run stops with the key named |
| reset (Icarus) | outputs never x or z in and after reset, with and without the reference and ck16; every register read | pass: 19 checks |

Always-on assertions in every Verilator case, each a check of its own: while lock stays high over a
2.048 µs window, the oscillator's edges are N times the reference's periods in it, within 0.1 %
plus one edge; the pump is never on while vc is parked or the PFD reset; lock is never shown with
the loop open; the ratio code is never 11 and changes only at least 1 ns after the pump went off;
the band never changes while lock is shown.

Lock times with rough ss and ff parameter files (the ring's ss and ff columns of
doc/blocks/ring.md, Cp ±11 %, Cx set for the ssc bench's V_eq, vdd, vset and vcmon of the corner;
hand-made in `build/run/logic/`, not committed, not fitted; run before the first decision's settling
was cut to two periods): ss 16.5 / 16.5 / 17.0 µs, ff 19.2 / 17.0 / 17.0 µs (N = 24 / 28 / 32),
phase after trim within ±50 ps. The same tt file with Issc scaled 0.8-1.2 (plusarg `+issc_k`):
lock 16.3-19.0 µs, phase within ±56 ps, all 27 runs; with 10 and 20 ps rms of jitter on the flop
(`+jit_ps`, seeds 1-3): lock 16.3-17.9 µs, phase within ±61 ps, all 18 runs. With the files fitted by model/fit.py that another
run left in build/ (not committed; `python3 tb/lock_time.py FILE`, commit a9b098a): tt
(`build/run/model/fit_tt/params.txt`) 16.29 / 16.29 / 16.29 µs, trim 621 / 605 / 657, phase after
trim 12.9 / 11.5 / 22.0 ps; ss (`build/run/run_a/fit_ss/params.txt`) 16.83 / **26.66** / 16.83 µs:
at N = 28 the full search ends at code 1023 in band 12, the band steps to 13 and the search runs
again (trim 419, vc 0.61 V). That file's sensing-circuit fit reports `ssc_fit_rms_v 0.216` V
(Cx 113 fF, vx0 0.239 V), so its V_eq against code is doubtful; the lock_time row is the model
bench's to judge on the final fit.

Synthesis: `yosys -p "read_slang rtl/*.sv --top friar_ctrl; proc; check -assert"` finds 0
problems (no latches). Mapped on sky130_fd_sc_hd (tt_025C_1v80 liberty, yosys `synth; dfflibmap;
abc; stat`, no placement): about 30,300 µm², 712 flops. **The architecture's area target for the
logic (≤ 5,000 µm²) is missed by six times**; most of it is flops: the 52-bit control bus and the
25-bit status bus each synchronised through two flops, four 16-bit count snapshots, the 2048-period
retrim counters. Ways down (not done): capture the control fields once on a synchronised update
event instead of synchronising them continuously, 8-bit snapshots where the window fits, fewer
status bits.

## Fault

`tests/faults/logic_retrim_sign.patch`: a deliberate test bug, the dead-band retrim moving the
code the wrong way. On a copy (`cp -r rtl tb model benches tests build/run/logic/x`, then
`cd build/run/logic/x && patch -p1 < tests/faults/logic_retrim_sign.patch && python3
benches/logic.py`): `failures = 2` (drift_slow: worst phase 402 ps, trim 585 → 555;
retrim_offcentre: 3 retrims, 585 → 582).

## Failures met (cause → fix)

1. **Every model time read as whole ns.** Seen: the bang-bang flop read fb late by 1.16 ns as
   balanced and the trim search ended 1.1 ns off. Cause: Verilator 5.046 evaluates
   `$realtime * 1.0e-9` with the time rounded to the time unit (whole ns); `$realtime / 1.0e9`, or
   `$realtime` stored in a real first, keeps the fraction (checked on a three-module test).
   Fix: every model writes `$realtime / 1.0e9`.
2. **The halving trim search read the loop's ringing.** Seen (lock_28 at tt): after a 32-code step
   the phase overshot and the 16-code decision went the wrong way: 545 instead of 542, −89 ps;
   with Issc 15 % low at N = 32 a wrong 128-code decision left 12 codes, +304 ps. Cause: the loop
   rings (ζ ≈ 0.5) and 12 periods of settling leave 10-20 % of a step; a halving search cannot undo
   a wrong decision. Fix: settling by step size (24 / 16 / 8 periods), 8 votes, and a final walk of
   one code while the decisions keep their direction. 27 runs at Issc 0.8-1.2 × within ±56 ps.
3. **Outputs unknown at time 0 in the reset test.** Cause: rst_n began at 0, so no negative edge
   reached the asynchronous resets. Fix (bench): rst_n starts unknown and falls at 1 ns, as a power-on
   reset driver does.
4. **The lock-frequency assertion failed on a late reference edge.** Cause: it compared the output
   with N × 31.25 MHz, but a late edge lengthens the reference itself and the loop rightly follows
   it. Fix (bench): the output's edges are compared with N times the reference's own periods.
5. **drift_relock's first check also asked for ≤ 100 ps at the end; it read 4.9 ns.** Cause: the
   ramp is compressed into 120 µs, and the retrim (one code per 2048 periods, R6) cannot follow
   about 800 codes of sensing-current drift in that time; a real −40 → 125 °C ramp is many orders
   slower. The phase after the compressed ramp is printed; the tracking is judged by drift_slow
   (2 % over 2 ms, within 100 ps). The loop's relock on vc near its edge, the policy's outcome, is
   what drift_relock judges.
6. **First lock 18.2 µs at N = 32.** Cause: the first 64-period lock window began as the loop closed
   and always failed on the acquisition, costing a window. Fix: the first window starts 32 periods
   after the loop closes; band search settles one period after a band change; the first trim
   decision waits two periods, not eight: 16.3 µs.

7. **The ratio reached the divider on the same reference edge that stopped the pump.** Seen by the
   bench's output invariant (the ratio must change with the loop already open) once it compared
   with the time cp_en fell rather than its value in the same time step, which had hidden the race.
   Cause: the ratio in use was taken on the relock event itself. Fix: it is taken while seq is in
   band search, a period after the pump is off.

8. **The loop never left CLOSE with the ss parameter file fitted by model/fit.py**
   (`build/run/run_a/fit_ss/params.txt`, N = 24). Seen: before the trim the loop sat phase-locked
   with fb 18.3 ns late (more than half a period), and no lock window was ever good. Cause: the
   lock detector took up high at two falling edges in a row for a slip, but a steady error over
   half a period does exactly that; the trim, which must start on the first good window and then
   take its sign from the PFD (C1), never started. Fix: a slip is up high from a falling edge
   through the next rising one (a catcher flop cleared by up falling), i.e. fb missing a whole
   period; dn slips are left to the window count. Bench case c1_far_error added.

## Not done, open

- Rule C1's threshold is T_ref/2, not T_ref/4 (above).
- The trim decisions take 8 votes, not the architecture's 16 periods of majority: in the model the
  votes decide only within about a code of the balance, where either answer ends within a code,
  while the extra 8 periods a decision cost 0.7 µs of lock time. Tried with 16 votes and settling
  16 / 10 / 4 (same total per decision): the Issc sweep at tt gave one run at +240 ps and two at
  20.5 µs. With a noisier flop than the 10-20 ps tried, 16 votes may be needed back.
- `spice/pll_core.spice` does not bring out the PFD's up and dn; the logic needs them (C1, slips).
- Area: the OpenROAD flow (doc/blocks/flow.md, run D: a clean export of commit 0124c25, with the
  duty-cycle monitor) places 39,286 µm² of logic cells, 7.9 times the 5,000 µm² target; flops are
  58 % of it, the synchronisers about a fifth; by module pemon 17 %, regs 15 %, band_search 12 %,
  seq 10 %, the 53-bit control synchroniser 8 %.
- The temperature and supply ramps of the drift cases are the bench's assumptions (model/rnm/README.md).
- Metastability is not modelled (Verilator is two-state and event-exact); the synchronisers are
  the usual two-flop ones; the reset test in Icarus is the only four-state run.
- Run A (benches/run_a_ctrl.sv, benches/run_a.py) runs `rtl/pemon.sv` alone through d_cosim;
  its timeline counts 12 + 16 + 1 periods a decision and four decisions (the first pemon's
  defaults), while pemon now takes 87-172 periods for the ±8 search (below). The RTL files carry
  no `timescale`; for Icarus put a one-line file with one first (`iverilog -g2012 ts.v rtl/*.sv`).
- With the ss file fitted by model/fit.py (`build/run/run_a/fit_ss/params.txt`, fit rms 0.216 V
  of V_eq) the model's V_eq at code 1023 for N = 28 is 0.855 V, under the 0.87 V the loop needs in
  band 12, where the ssc bench gives 1.083 V at ss: the full search ends at its end and steps a
  band (lock 26.7 µs). On that file the other cases pass except c1_far_error (25.6 µs, the same
  band step) and drift_relock (the bench's −30 % ring ramp on top of ss leaves no band at 1 GHz).
- The control fields cross into the reference domain bit by bit (two flops each): in the one
  reference cycle after a write settles, a field can read a mix of old and new bits. They are
  meant to be written while what they set is idle (BAND, TRIM and CTRL.stored before enabling;
  FMON between windows; DEADBAND is read once per 2048 periods); RATIO and CTRL.relock act
  through an event that arrives a cycle after the data.
- The trim search does not search the delta-sigma fraction: dsm is 0 unless TRIM[19:16] is written.
- Events between domains are toggles: two events of one kind less than three destination clock
  periods apart merge into one. pclk at 10 MHz or more keeps every event of this design apart.
- With the reference absent, the reference domain is frozen: CTRL.en = 0 does not reach it (the
  ring stays on, parked) until the reference returns.

## Timing of a trim search (for benches that run pemon alone)

A decision takes its settling (SETTLE_FIRST 2, SETTLE_BIG 31 after a step of ≥ 64 codes,
SETTLE_MID 16 after 8-32, SETTLE_SMALL 8 after 1-4) plus 9 periods of votes and decision. A search
around a stored code with k = 3 (steps 8, 4, 2, 1) takes 11 + 25 + 17 + 17 periods and then 17
per walk decision, at least one and at most six: 87 to 172 reference periods (2.8-5.5 µs) to
`done`. A full search (k = 8) takes 11 + 3·33 + 3·25 + 2·17 + 17·(1..6) = 236 to 321 periods
(7.6-10.3 µs).

## Commands

    python3 benches/logic.py [RUNDIR]            # the logic bench: failures = N, fmon_error_pct = X
    python3 tb/lock_time.py PARAMS [RUNDIR]      # lock_us_24/28/32 = ... from a parameter file
    # from Python (tb/ on sys.path): lock_times(params, rundir) -> {24: us, 28: us, 32: us}
    #                                lock_details(params, rundir) -> {N: {lock_us, band, trim, vc_lock, spe_ps}}
    # one case by hand, with a trace every 8 periods:
    verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style +define+TB_TRACE --top-module tb_loop \
      -Itb model/rnm/rnm_*.sv rtl/*.sv tb/tb_loop.sv tb/tb_trace.sv -Mdir build/run/logic/objd -o tb_loop
    build/run/logic/objd/tb_loop +params=tests/cases/params_tt.txt +case=lock +ratio=28
