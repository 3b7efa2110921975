Design review table
===================

The findings of the plan's review (R1-R10), the project's own cases (C1-C6), the review of the
first transistor loop (F1-F10) and the review of the corners, the model and the drawn cell
(G1-G16), each with its failing case, its severity, the fix (or the reason for none) and the test
or run that covers it. Severity: *high* stops a row of the specification,
*medium* eats its margin or hides a failure from the benches, *low* costs time or clarity.
"Status" says what was run; a run is named by its bench and corner (``loop``, ``model``, ``osc``,
``lock``, ``logic``: the benches of ``signoff/friar_clock.toml``; block benches under
``benches/blocks/``).

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 22 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - N = 24 with Issc at its N = 32 value: Vx 1.24 V, above the window; 0.6 ns left after trim
     - high
     - ``ssc`` takes r0, r1; Issc = N x 0.71 uA x (1 + trim)
     - ``benches/blocks/ssc_fit_tb.sp``: V_eq per ratio at mid code and both trim ends (model bench, every corner)
     - built: Issc scales with r0, r1; V_eq per ratio and trim end at 1 GHz in doc/blocks/ssc.md (ssc_fit_tb, tt and ss); the model bench fits them at every corner
   * - R2
     - trim range +-30 % too narrow: vc_lock - V_eq reaches +-0.4 V; 77 mV short is 2.6 ns
     - high
     - trim +-50 % about 0.85 V, 10 bits plus a delta-sigma bit; trim at an end steps a band
     - model: trim code per ratio; loop: spe_before_trim_ps (run A), spe_ps (run B)
     - built: trim 0.5-1.5 x Issc, 10 bits and a delta-sigma bit; the LSB misses 0.7 mV at ff and the top code reaches 1.02 V at ss (signoff/pending budget_ssc_lsb, budget_ssc_range)
   * - R3
     - band plan contradicted its Kv: 16 % spans cover 2.11:1 where corners need 2.5:1
     - high
     - window 0.45-1.25 V, span >= 20 %, Kv/f ~0.25 /V
     - ``osc``: per band f at 0.45 / 0.85 / 1.25 V and Kv/f; rows range_low, range_high, band_overlap
     - built and run: osc rows met at every corner; the band step near 1 GHz misses its 6 % budget (signoff/pending budget_ring_step)
   * - R4
     - binary band search ends a band off: 0.33-0.58 V of vc
     - medium
     - the search counts the neighbour across the target and keeps the nearer
     - ``logic``: lock at each ratio; model: band and vc_lock per corner and ratio
     - built: band_search counts the neighbour across the target; the logic bench locks at each ratio; the model prints band and vc_lock per corner and ratio
   * - R5
     - spread gate admitted bandwidths over 1.6 MHz
     - high
     - budget the bandwidth; Icp ~ N with Kv ~ f; loop gain x0.65-1.5 of nominal
     - ``model``: bw_mhz, peaking_db, fn, zeta, loop-gain factor per corner and ratio
     - model prints bw, peaking, fn, zeta and the loop-gain factor per corner and ratio (README); the 2-bit Icp code is not built
   * - R6
     - +-1 LSB trim tracking puts a 17-20 ps rms square wave on the clock
     - high
     - trim held after its search; one-LSB retrim only past a dead band over 2048 periods
     - ``logic``: no retrim on a centred phase
     - built: pemon holds the code, retrims one LSB only past a dead band over 2048 periods; logic cases retrim_centred and retrim_offcentre
   * - R7
     - -40 -> 125 C after calibration: vc leaves the window, lock is lost
     - medium
     - ``vcmon`` at 0.55 / 1.15 V with a policy and a health bit; dead-band retrim
     - ``logic``: temperature and supply ramps after lock
     - built: vcmon policy bit (report or relock) and health bits; logic cases drift_relock, drift_report, drift_supply, drift_slow
   * - R8
     - a stopped reference freezes the reference-domain logic, which still reads "locked"
     - high
     - ``refmon`` in the ck16 domain parks vc, stops the pump, holds the PFD; sticky flag
     - ``logic``: reference stopped, late, glitching
     - built: refmon in the ck16 domain; logic cases ref_stop, ref_stop_cal, ref_late_start, ref_late_edge, ref_glitch; the transistor check of pfd_rst, cp_en and vc_set within 0.3 us is not run
   * - R9
     - jitter split under-counted flicker and the sensing source
     - high
     - ring L(1 MHz) and 1/f3 corner budgets; Issc degenerated
     - ``model``: model/noise.py per source; ``doc/plots/phase_noise_ss.png``
     - model bench at tt and ss: each source's jitter (noise_jitter_*); doc/plots/phase_noise_ss.png; xhigh_po resistors make no noise in the kit's .noise model (signoff/pending noise_xhigh_po)
   * - R10
     - the transistor loop would run about 20 us a corner in CI
     - low
     - the model's band and stored trim, +-8 LSB search; cost measured
     - README: minutes per corner of each bench; ``.ci/run`` time
     - run A takes the model's band and stored code and searches +-8 LSB; the full search runs on the model; costs in the README
   * - C1
     - a pre-trim error beyond T_ref/2 gives bb the wrong sign
     - high
     - trim direction from the PFD until the error is under T_ref/4; bb modelled as a flop
     - ``logic``: lock at each ratio from enable (the trim search from a large error)
     - built with the PFD deciding while the error is over T_ref/2 (not T_ref/4: the reference's falling edge is the finest point the logic sees); logic case c1_far_error; signoff/pending review_C1
   * - C2
     - lock raised before the trim, which then moves the output
     - medium
     - lock only after the trim ends; lock_us measured to that point
     - ``model``: lock_us per ratio (to the lock indication after trim)
     - built: lock is raised after the trim; lock_us is measured to it (model bench)
   * - C3
     - the sensing circuit pulls vc off 0.85 V while it is parked (about 220 mV)
     - medium
     - ``ssc`` input ``set`` holds its share switch open while vc_set is high
     - ``loop``: vc_park_pull_mv (the project's row vc_park, <= 20 mV), every corner
     - fixed: ssc input set; loop (run A): vc_park_pull_mv 0.066 mV at tt, 0.146 mV at ss, 0.127 mV at ff (clean-clone CI run of 3c51ac1; run A is unchanged since)
   * - C4
     - en held high through a slow supply ramp: the bias currents were seen not to start
     - medium
     - none in the circuit; CTRL.en is set only once VDD is within 1.71-1.89 V
     - doc/blocks/bias.md, doc/blocks/logic.md, the datasheet's ports
     - stated; no bench ramps the supply slowly
   * - C5
     - ff_125C_1v71: pump current follows R1 (x1.48), damping does not; 3.4 dB, 2.0 MHz
     - high
     - icp takes the trim's coarse bits
     - ``model`` at ff_125C_1v71; crossings ``loop``
     - met by the fit; jitter, counted at the trim code, pending
   * - C6
     - README and datasheet tables from a run before the pump DAC: jitter shown met
     - medium
     - both made again from the latest run; the range's cold, slow exception stated
     - ``tools/results_table.py``, ``tools/datasheet.py``
     - 16.87 ps at ss, missed (clean-clone CI run of a62e646)
   * - F1
     - ss: Phi1 a runt (1.1 V, 150 ps) on the divider's own clocks; the loop oscillates
     - high
     - phase generator with gaps set at ff and widths held at ss
     - ``model``: phi_width_ps (row sensing_phases); ``loop``: freq_error_ppm at ss
     - fixed: the phase generator rebuilt; phi_width_ps 627 / 518 / 695 ps at tt / ss / ff (model bench, row sensing_phases met); zeta 0.52-0.63 at every corner and ratio; run A locks at ss (86 ppm, fn 1.09 MHz, zeta 0.84 from the waveform)
   * - F2
     - the whole transistor loop costs 13-20 min per simulated us; CI over 80 min
     - high
     - the specification's two runs at every corner; the whole loop alone at tt (<= 30 min)
     - README: minutes per corner; ``.ci/run`` time
     - two runs at every corner, the lock bench alone at tt (313 ppm, 1.55 us from the operating point); the clean-clone CI run of d1a7a8a took 53 minutes, over the 45-minute limit (README; signoff/pending budget_ci_time)
   * - F3
     - ring L(1 MHz) near -78 dBc/Hz at ss, 1/f3 corner near 5 MHz: about 70 ps rms
     - high
     - ring budget -98 dBc/Hz, corner <= 500 kHz; light starving, filtered large bias devices
     - ``model``: L(100 kHz, 1 MHz, 10 MHz), corner and jitter_ps at ss (row jitter)
     - ring rebuilt (four recorded attempts, doc/failures.md): L(1 MHz) -99.4 dBc/Hz at ss, met; its 1/f3 corner 673 kHz, over 500 kHz (model bench at ss, clean-clone CI run; -99.6 and 693 kHz in the attempts of doc/failures.md) (signoff/pending budget_ring_noise); jitter from the model bench at ss
   * - F4
     - the osc bench did not load the ring with its next stages: 1.5-2.7 % fast
     - medium
     - ``osc`` loads ck with ``div4_tspc`` and ``outbuf`` with its 0.5 pF
     - ``osc`` against the loop's locked vc (run B's bisection) at each corner
     - osc loads ck with div4_tspc and outbuf into 0.5 pF; the loads move f by under 0.3 %; the 0.5 % comparison with the loop's locked vc is not run (signoff/pending review_F4)
   * - F5
     - the reference entered the benches from an ideal source
     - medium
     - every clock and data input through a kit inverter chain
     - read in each bench (benches/, benches/blocks/)
     - every block bench and the loop decks drive clocks and data through kit inverters (doc/blocks/*.md, Benches and their cost)
   * - F6
     - the monitor count was the bench's, not the logic's
     - medium
     - run B counts the transistor ck16 with the RTL monitor through d_cosim
     - ``loop``: fmon_count_error (run B)
     - built: run B counts the transistor ck16 with rtl/fmon.sv through d_cosim (Icarus): 12 of 12 at tt, ss and ff (runb4, doc/blocks/run_b.md)
   * - F7
     - run A's static phase error is set by its fitted ring, not the transistor one
     - medium
     - spe_ps from run B; run A's ring fitted to 0.05 % around the band
     - ``loop``: spe_ps (run B) beside run A's own figure and both trim codes
     - built: spe_ps from run B, 40 / 40 / 51 ps at tt / ss / ff (runb4, doc/blocks/run_b.md); run A prints spe_run_a_ps and its ring fit error (ring_fit_err_pct 0.004-0.006 %); this fix was wrong and is replaced by G1's (spe_ps from run A's settled window)
   * - F8
     - run B not started in lock: a 0.5 % fast ring gives 1.6 extra edges
     - medium
     - vc from a ring-only bisection (0.02 %), trim from the sensing circuit alone; drift limit
     - ``loop``: drift per period (fails over 20 ps), cycle_count_error
     - built: run B's vc from a ring search with the loop's loads, its trim taken on the held loop (the sensing circuit and the idle pump, PFD in reset), the loop started from the operating point (doc/failures.md, Loop benches); drift per period checked: 7.0 / 1.8 / 2.0 ps at tt / ss / ff (build/run/runb_s3, doc/blocks/run_b.md), after the clean-clone CI run of 3c51ac1 stopped on it (93.5 / 58.3 / 52.9 ps)
   * - F9
     - a full trim search does not fit run A; trim_changes zero by construction
     - medium
     - run A writes the model's code and searches +-8 LSB; full search and retrim on the model
     - ``loop``: run A's trim code; ``logic``: retrim cases
     - built: run A writes the model's code for its own lock point (the fitted ring's 1 GHz vc) and searches +-8 LSB, ending after its first walked code at tt, ss and ff (3.33 us: doc/blocks/run_a.md); the full search and retrim on the model (logic bench)
   * - F10
     - a separate spur bench would repeat the trim search
     - low
     - the spur from run A's periods after trim, with the transistor ring's Kv
     - ``loop``: ref_spur_dbc and the ripple per harmonic
     - built: ref_spur_dbc from run A's ripple after trim and the transistor ring's Kv
   * - G1
     - run B's static phase error was where the bench placed the reference: at ss the loop walks to -290 ps over 3.35 us
     - high
     - spe_ps from run A's settled window after its own trim search; run B prints spe_start_ps only; the whole transistor loop at two fixed codes recorded
     - ``loop``: spe_ps, spe_drift_ps (run A); ``make lock-corners``
     - built: spe_ps 62.6 / 0.4 / 43.5 ps at tt / ss / ff from run A's settled window, drift at most 0.157 ps a period (the clean-clone CI run of 23ce2bf, doc/blocks/run_a.md); make lock-corners at ss (6a42c55): the whole transistor loop balances at code 943.3, 23.7 ps a code
   * - G2
     - the jitter budget left out the kit resistors' thermal noise (ngspice's .noise gives res_xhigh_po none)
     - high
     - model/noise.py adds 4kT/R of every kit resistor at its operating-point value and prints each source's share
     - ``model``: jitter_ps and the shares by source (ss)
     - built: the noise budget counts 4kT/R of 23 kit resistors; jitter at ss 13.9 ps (limit 15 met, stretch 11 missed), by source ring 4.5, sensing circuit 12.1 (10.1 of it from its 15 resistors), bias 4.2, pump 3.0 ps (the clean-clone CI run of 23ce2bf); the sensing circuit's share is not cut to 6 ps (signoff/pending, budget_ssc_noise)
   * - G3
     - the dead-band retrim toggles between two codes, a 15-25 ps phase square wave
     - high
     - retrim in the delta-sigma fraction with hysteresis; row retrim_wander
     - ``logic``: retrim_wander_ps
     - not built yet (signoff/pending, friar_clock:spec:retrim_wander and retrim_toggle)
   * - G4
     - once drawn, the sensing circuit's phase generator fails at every corner
     - high
     - the chain ck2 -> p2 sized for its drawn wiring; rows cell_phases and cell_phase_gap on the drawn cell
     - ``benches/blocks/ssc_phases_tb.sp`` with the extraction's wire loads; cp_ssc: cpssc.phi_width_ps, cpssc.phi_gap_ps
     - built: on the extracted drawn cell (signoff/cp_ssc.toml in the clean-clone CI run of 831d650, doc/blocks/cp_ssc.md) phi_width_ps 647 / 542 / 717 and phi_gap_ps 96 / 131 / 70 at tt / ss / ff, rows cell_phases and cell_phase_gap met at every corner
   * - G5
     - the layout script is a placer and router, and 78 % of the cell is empty
     - medium
     - a compact hand floorplan, explicit wires, cell_area at most 4,000 um2
     - cp_ssc: cell_area, drc, lvs, antennacheck
     - built: layout/cp_ssc.tcl draws five parts with explicit wires; drc, lvs and pex pass, antennacheck clean (make layout), the planted fault caught; cell_area 4,681 um2 against 4,000 (signoff/pending, cp_ssc:spec:cell_area_max)
   * - G6
     - switch charge larger than the signal it serves: about 1.3 fC on Cx at Phi1's opening; the pump left 0.26 fC a period at zero phase error
     - high
     - the pump's steering gates redriven by local inverters; dummies or matched gates on x
     - ``benches/blocks/cp_tb.sp``: q0_max_fc; the sensing circuit's bench: the step on x at each phase edge
     - pump built: q0_max_fc 0.052 / 0.080 / 0.037 fC a period at tt / ss / ff (cp_tb, doc/blocks/cp.md), the 0.1 fC budget met; sensing circuit measured, not met: up to 1.70 / 1.74 / 1.21 fC a phase edge (benches/blocks/ssc_qx_tb.sp), dummies tried and not adopted (signoff/pending, budget_ssc_switch_charge)
   * - G7
     - the model's trim code missed the transistors' balance by 12-16 codes
     - medium
     - the fit takes the pump's charge at zero offset (fit_cp_tb), the flop's decision point and the DAC code by code (fit_dac_tb)
     - ``loop``: trim_code_model_error (run A)
     - built: the model's code within 3 / 0 / 2 codes of run A's end at tt / ss / ff (the clean-clone CI run of 23ce2bf); against the whole transistor loop at ss the model's code is about 10 codes high (make lock-corners, doc/blocks/run_a.md)
   * - G8
     - lock is raised before any window at the final trim code
     - medium
     - lock after one good window at the final code; a shorter trim search
     - ``model`` and ``logic``: lock_us per ratio
     - not built yet
   * - G9
     - the logic is eight times its area target, and a status read can be torn
     - medium
     - one synchronised control update, a status snapshot, shared counters
     - ``flow``: area; ``logic``: a status read during a change
     - not built yet (signoff/pending, budget_logic_area)
   * - G10
     - documents and plots contradict the results
     - medium
     - every plot from a make target and the run its caption names; the datasheet in the usual sections
     - read from a fresh clone
     - not built yet
   * - G11
     - the plan's CI time was wrong
     - low
     - CI aims at 30 minutes and stays under 75 on a clean clone; each bench names its cost
     - ``.ci/run`` time in the README
     - the clean-clone CI run of 23ce2bf took 62 minutes, under the 75-minute ceiling and over the 30-minute aim (signoff/pending, budget_ci_time); each bench's cost per corner in the README
   * - G12
     - a retrim of 1/16 code is too slow for the drift it must follow
     - medium
     - two retrim speeds; a logic case for the bias's relaxation after calibration
     - ``logic``: drift_slow and bias_relax cases
     - not built yet
   * - G13
     - the phase walks after the search, and the DAC's steps defeat a fine retrim
     - medium
     - a fine search of the fraction after lock; the model's DAC fitted code by code
     - ``logic``: retrim_wander_ps on the fitted DAC; ``model``: the DAC from fit_dac_tb
     - the model's DAC is fitted code by code from fit_dac_tb (DNL 1.24 / 2.29 / 1.14 LSB at tt / ss / ff, the clean-clone CI run of 23ce2bf); the fine search and retrim_wander are not built yet
   * - G14
     - the lock-time sum does not close
     - medium
     - the trim search budgeted in periods, at most 190
     - ``model`` and ``logic``: lock_us per ratio and each phase's periods
     - not built yet
   * - G15
     - run A's after-trim window could not tell settled from settling, and no figure held the flop's mismatch
     - high
     - the window 40 periods after the last code change, drift at most 0.3 ps a period; the detect bench and row detector_offset
     - ``loop``: spe_ps, spe_drift_ps; ``detect``: offset_ps (20 seeds at tt)
     - built: detector_offset met, mean 4.17 ps, sigma 2.42 ps, -3.09 to 11.42 ps about the mean (signoff sim of detect, 20 seeds at tt, doc/blocks/bbpd.md); run A's window opens 40.9-41.9 periods after the last code change with drift at most 0.157 ps a period (the clean-clone CI run of 23ce2bf)
   * - G16
     - the CI ceiling had no cost figure for the extracted loop
     - medium
     - measure A2 at ff on the extraction before adopting it
     - README: each bench's cost per corner
     - not built yet (the loop does not run on the extracted cell)
