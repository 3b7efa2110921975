# run A: the settling run of the loop bench

Script `benches/run_a.py`; decks `benches/run_a_ring.sp` (the ring fit) and `benches/run_a.sp`
(the loop: one template, two decks A1 and A2 that run side by side), both templates that the
script fills in; behavioural ring and dividers `spice/behav/osc_runa.spice`, the level above the
leaves `spice/behav/pll_core_runa.spice`; the logic's wrapper for `d_cosim`
`benches/run_a_ctrl.sv` (around `rtl/pemon.sv`).
Architecture: "Benches and CI", run A; design review F7, F9, F10 (and F5 for the clock inputs).

## What it runs

Transistor `bias`, `pfd`, `bbpd`, `cp`, `ssc`, `cp_mim`, `vcset` and `vcmon` with the wire loads of
`spice/pll_core.spice`, N = 32; the ring and the dividers behavioural; the phase-error monitor of
the RTL through `d_cosim` (Icarus, `simulation="ivlng"`).

1. **Ring fit** (`run_a_ring.sp`, one transient): the transistor ring with the loop's loads
   (`div4_tspc` on ck with 15 fF on ck4 and 4 fF on ck2, `outbuf` driving 0.5 pF of
   `cap_mim_m3_1`), its band fixed, vc stepped through a staircase: seven fit points from
   min(v_lock, v_park) − 0.08 V to max(v_lock, v_park) + 0.08 V, three check points halfway
   between fit points, and the first point again, in rising order of vc. The first point is held
   300 ns, the others 90 ns, each read after 50 ns (the ring's control path settles with a time
   constant near 10 ns), the repeat 200 ns, read after 150 ns (ck rising edges at VDD/2). A cubic in (vc − v_lock) is fitted
   to the seven points. Printed: `ring_fit_err_pct` (the cubic's worst error at the fit and check
   points), `ring_drift_pct` (the repeat of the first point against its first reading: the
   transistor ring's own drift over the run), `kv_hz_per_v` (the cubic's slope at the lock point,
   the transistor ring's Kv for the spur), `v_lock_ring_v`. The same run measures the transistor
   divider's delays (ck fall → ck2 rise and fall, ck2 fall → ck4 rise and fall), which the
   behavioural dividers take.
   The band is the model's (`model/loop.py` `solve(p, 32)["band"]`); without fitted parameters
   the script runs every band at the park voltage and takes the one nearest 1 GHz.
2. **Behavioural ring and dividers** (`osc_runa`): the phase in cycles is
   θ = f0·t + ph, where a 1 F integrator collects f(vc) − f0 (f from the cubic; beyond the fit's
   span, the slope at the lock point) from the release on. Before the release the ring runs at
   f0 = 1 GHz, so the feedback edges fall at known times and the reference is placed against them
   with no stop in the run. ck falls at whole cycles; ck2, ck4, fb (/32, locked to ck4) and ck16
   are tanh-edged squares of θ with the transistor divider's delays, each through a pair of kit
   inverters (`osc_runa_buf`: real edges and a real source impedance into the sensing circuit,
   the PFD, the bang-bang flop and the logic; F5). The reference comes from an ideal tanh-edged
   source through the same inverter pair. The ring's vc gate (35 fF) is a capacitor on vc.
3. **Loop decks** (`run_a.sp`, the lines marked `*A1*` or `*A2*` kept; each one transient from a
   supply ramp, every event timed by the script; A1 and A2 run at once, one ngspice thread each):
   - **A1, the acquisition** (no XSPICE device: the trim's bits are sources at the reset code
     512). Park (vc held by `vcset`, the sensing circuit's `set` high, PFD in reset, pump off)
     until 0.8 µs (the bias cell's start-up bypass open at tt: doc/blocks/bias.md); release 4 ns
     before a feedback edge with the reference's edge 2 ns before it at the PFD inputs (`start_offset_ns`); lock at code 512 for 2.0 µs; stop. The before-trim error
     is the mean over the last 8 periods; it must be settled: the mean of the 8 periods before
     them within 20 ps + 1 % of it (`spe_before_trim_settle_ps`), else the run fails. The one-deck
     runs settled to about 20 ps by 1.6-1.8 µs after the release (tt and ss, the phase error per
     period read again from build/run/run_a/tt and ss2), hence 2.0 µs. About 2.8 µs simulated.
   - **A2, the stored calibration.** The model's code for this loop's lock point
     (`trim_code_written`: `model/loop.py` `trim_code(p, 32, v_lock_ring_v)`, the code whose fitted
     V_eq is the fitted ring's 1 GHz point; the model's code at its own vc_lock is the loop bench's
     `trim_code_model`) written into the monitor at 0.11 µs; vc held at `v_lock_ring_v` by a 100 Ω
     bench switch (as run B), the sensing circuit running (`set` low), PFD in reset, pump off,
     until the release at 0.25 µs, 4 ns before a feedback edge with the reference at zero offset.
     Two periods later the monitor's search around the written code: steps of 8, 4, 2 and 1
     codes, each decision after its settling (16 periods after a step of 8, 8 after the smaller
     ones) and 8 votes of the transistor bang-bang flop, then one code at a time while its
     decisions keep their direction (pemon: doc/blocks/logic.md); 18 periods after the search's
     end the reference advances by 500 ps (its phase jumps between two of its edges); 26 periods
     of response, and the deck stops (`stop when` the wrapper's fin). 5.07 µs simulated when the
     search ends after its first walked code (104 periods), 0.51 µs more for each further code.

## Figures (names printed by `run()` and the CLI)

| name | what |
|---|---|
| `band_run_a`, `v_lock_ring_v`, `kv_hz_per_v` | the band; vc where the fitted ring gives 1 GHz; its Kv there |
| `ring_fit_err_pct`, `ring_drift_pct` | the fit's worst error (F7: 0.05 %); the ring's drift during the fit run |
| `vc_park_pull_mv` | largest distance of vc from the vcset tap (0.4723 VDD), 32 ns means from 0.35 µs to the release (row vc_park, ≤ 20 mV) |
| `start_offset_ns` | first feedback edge minus first reference edge after the release, at the PFD inputs |
| `freq_error_ppm`, `fout_hz` | A1: mean output frequency over its last 16 reference periods, against 1.0 GHz |
| `spe_before_trim_ps` (`_signed_ps`: fb − ref), `spe_before_trim_settle_ps` | A1: mean phase error at the detector inputs over the last 8 periods at code 512; its distance from the mean of the 8 before (≤ 20 ps + 1 % or the run fails) |
| `trim_code_written`, `trim_code_run_a`, `trim_code_reset`, `trim_search_us` | A2: the model's predicted code as written, the code after the search, the search's length; A1: its code (512) |
| `vc_preset_v`, `start_offset_a2_ns` | A2: vc at the release (the fitted ring's 1 GHz point), its first feedback edge minus reference edge (0 planned) |
| `spe_run_a_ps` (`_signed_ps`), `spe_run_a_drift_ps` | run A's own after-trim error over 16 periods (the row static_phase_error reads run B) and its spread |
| `ripple_hK_uv`, `ref_spur_hK_dbc`, `ref_spur_dbc` | vc ripple at K × 31.25 MHz, K = 1..8 (up to the /4 clock), from the FFT of vc over the 16 whole periods after trim (linear trend removed); spur_K = 20 log10(Kv A_K / (2 f_K)); the largest |
| `step_error_pct` | largest difference between the transistor and the model's phase-error responses to the 500 ps step, in % of the step (row model_match, ≤ 20 %) |
| `fn_run_a_mhz`, `zeta_run_a`, `step_fit_rms_ps` | fn and ζ of the transistor response (least squares of the same second-order form), and the fit's residual |
| `fn_model_mhz`, `zeta_model` | the model's, for comparison |
| `vc_min_v`, `vc_max_v` (`a1_`, `a2_` apart), `vc_after_trim_v`, `vc_lock_reset_v` | where vc went after the releases (the fitted ring is a cubic only inside its span) |
| `ring_fit_minutes`, `a1_deck_minutes`, `a2_deck_minutes`, `a1_deck_us`, `a2_deck_us`, `a1_min_per_us`, `a2_min_per_us` | cost of each part: wall minutes (one core each), simulated µs |
| `loop_deck_minutes`, `loop_deck_us`, `loop_deck_min_per_us`, `run_a_minutes` | the two decks side by side: wall minutes; their simulated µs together; core minutes per µs; the whole run A (ring fit, then the decks) |

A missing waveform, a deck that fails, a written code the monitor did not take, a search that has
not ended by its time, a code that moves after it, a before-trim error that has not settled by the
end of A1, or a response that cannot be read stops the run (`RunAError`, exit 1). A loop that does
not lock is a figure (`freq_error_ppm`), not an exception.

## Interface

    from benches import run_a      # or: sys.path.insert(0, "benches"); import run_a
    figs = run_a.run(params, rundir)    # params: model/fit.py's dict; returns {name: float}

    SIGNOFF_CORNER=tt_27C_1v80 python3 benches/run_a.py build/run/run_a/tt [--params FILE]
    python3 benches/run_a.py RUNDIR --analyse-only --params FILE   # the figures again from RUNDIR's waveforms

Without `--params` the CLI runs `model/fit.py`'s `fit()` in RUNDIR/fit first. Under signoff the
decks get `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` through `model/spicerun.py`. `run()` uses two
cores while A1 and A2 run (one ngspice thread each), one during the ring fit.

## Results

### The stored code at run A's own lock point

The model's vc_lock (fit_ring_tb, 8 periods read 30 ns after a kick) lies 0.4 mV (ff), 2.5 mV (tt)
and 4.9 mV (ss) above run A's fitted 1 GHz point (the ring-only run with the loop's loads, read
after 50-300 ns of settling): 0, 6 and 10 codes of the model's V_eq. The model's code at its own vc_lock,
written until now, left the search 12-21 codes to go, walked at 16 periods (0.51 µs) a code past
the ±15 of its steps. A2 now writes the model's code at `v_lock_ring_v`. Runs: `SPICE_USERINIT_DIR=D
SIGNOFF_CORNER=C python3 benches/run_a.py build/run/runa_s4/C --params P` (D a folder holding the
sign-off's ngspice settings, P the loop bench's parameters of the clean-clone run of 4eef39e,
netlists unchanged since), and the loop bench at ff under `signoff sim ... loop --corner
tt_27C_1v80,ff_m40C_1v89` (build/signoff/friar_clock.sim.loop; its A2 at ff wrote the model's code
at its vc_lock, 290, which is also the code at v_lock_ring_v there). About ten ngspice runs at
once on the 8 cores.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| model's code at its vc_lock / at v_lock_ring_v (written) | 645 / 639 | 953 / 943 | 290 / 290 (290 written) |
| search's end; trim_search_us | 627; 3.33 (was 4.42) | 927; 3.33 (was 5.51, at its limit) | 278; 3.33 |
| A2 length, µs; minutes | 5.07 (was 6.16); 27.4 | 5.07 (was 7.25); 26.4 | 5.07; 35.4 |
| spe_run_a_ps (drift) | 3.6 (3.0) | 77.0 (18.3) | 7.9 (28.9) |
| ref_spur_dbc | −61.4 | −66.1 | −68.1 |
| step_error_pct | 5.7 | 10.3 | 4.9 |
| zeta_run_a (model) | 0.615 (0.630) | 0.525 (0.657) | 0.433 (0.489) |
| A1: freq_error_ppm; spe_before_trim_ps | 11.5; 3626 | 85.8; 11579 | 199.8; 7201 |

Every search now ends after one walked code (104 periods). A search whose halving steps end on the
balance stops one decision sooner: run A at tt with 628 written (the same parameters, a scratch
script that forces the written code; build/run/runa_s4/tt_628) went 628, 620, 624, 626, 627 and
stopped there after 2.79 µs (A2 4.53 µs, 18.5 minutes; spe_run_a_ps 3.6, ref_spur_dbc −61.4,
step_error_pct 4.8), where from 639 it went 631, 627, 625, 626, 627 (3.33 µs). 4.53 µs is A2's
shortest with this monitor.
The clean-clone CI run of d1a7a8a printed the same figures at all three corners (its loop logs), with
A2 in 31.0 / 26.8 / 38.7 minutes beside the other benches (tt / ss / ff).
The searches still end 12-16 codes below the written ones. Against run B's held loop (zero current
into the held vc, PFD in reset) the model's code at run B's vc is 7 above, 4 below and 2 above it
(651 / 963 / 295 against 644 / 967 / 293 at tt / ss / ff; the clean-clone run of 4eef39e and
the ff run above): the rest is run A's own balance, where the bang-bang flop votes evenly with the
pump and the PFD running, which the model does not hold; it now lies inside the steps' reach. At
ss the search's end left 77 ps of static error in run A with an 18 ps drift over its 16 periods (the after-trim figure of the row static_phase_error is run B's).


### From the operating point, and the stored code from the sensing circuit's own trim

A1 and A2 now start from the operating point (doc/failures.md, Loop benches): the bias cell and its
filter settled there, the sensing circuit's mirror sources held at vdd - 0.1 V through it and free
from t = 0 (its gate line then settles with a 25 ns time constant), the reference source's edges
150 ps. A1 parks vc from t = 0 (within 0.03 mV of the vcset tap from about 20 ns, tt) and releases
at 0.2 us (0.8 us from the ramp); vc_park_pull_mv is read over four 32 ns windows from 0.05 us,
where it had 14 from 0.35 us: a shorter park, read over all of it; A2 writes its code at 0.11 us and releases at 0.25 us. A1 is 2.22
us long (2.8 before).

The model's code missed the transistor loop's by 12-21 codes (runs with the model's code written,
`SIGNOFF_CORNER=C python3 benches/run_a.py build/run/runa_s3{,b}/C --params
build/run/model_s3/C/model/params.txt`, schematic netlists with the bias cell of 780af72, the machine
loaded):

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| model's code written → search's end | 647 → 629 | 945 → 924 (its limit) | 291 → 279 |
| trim_search_us | 4.42 | 5.51 | 3.33 |
| A2 length (us) | 6.16 | 7.25 | 5.07 |
| spe_run_a_ps | 14.5 | 81.7 | 14.1 |
| ref_spur_dbc | −62.3 | −56.7 | −73.8 |
| step_error_pct | 8.2 | 7.7 | 12.0 |
| fn_run_a_mhz / zeta_run_a (model) | 1.155 / 0.579 (0.633) | 1.160 / 0.806 (0.663) | 1.190 / 0.463 (0.489) |
| A1: freq_error_ppm, spe_before_trim_ps | 28.8, 3707 | 51.5, 11632 | 334.3, 7098 |
| vc_park_pull_mv | 0.022 | 0.052 | 0.043 |

Every walked code past the ±15 of the steps 8, 4, 2, 1 costs 16 reference periods (0.51 us) of A2.
The model's V_eq reads 7-8 mV low (signoff/pending model_ssc_veq); the sensing circuit's own trim
at run A's lock point (benches/run_b_ssc.sp, five tries from the model's code) gives 628 at tt, one
code from the search's 629 (build/run/runa_s3c). Tried: A2 writing that code instead of the
model's, as a calibration stored at test would hold the chip's own trim (the loop bench at tt,
`SIGNOFF_CORNER=tt_27C_1v80 SIGNOFF_DIR=build/run/loop_s3/tt python3 model/bench.py loop`). The
search from 628 walked down to its limit, 607: spe_run_a_ps 224.8, step_error_pct 26.2 (model_match
≤ 20 failed), ref_spur_dbc −57.1, A2 7.25 us. From 647 the same search had stopped at 629
(spe 14.5 ps). Its first decision comes two periods after the release, and from 628 every decision
read down; why the votes differ by the start is not found (doc/failures.md). A2 writes the model's
code again. Not reproduced since (the section above: from 628 the search now ends at 627), with
the behavioural dividers' edges slowed, ck16 held low and rshunt in the deck; which change it was
is not known (doc/failures.md).

### The split run (A1 and A2)

Netlists of commit 9243a8f (`make netlists`: the low-noise bias cell, the lightly starved ring);
parameter files `python3 model/fit.py build/run/run_a2/fit_CORNER` with the fit_ring_tb that reads
the ring 30 ns after its kick (tt's fit_ssc_tb ran again in the same folder). Run as
`SIGNOFF_CORNER=CORNER python3 benches/run_a.py build/run/run_a2/CORNER --params
build/run/run_a2/fit_CORNER/params.txt`, first with a 100 ps largest step (stopped, below); the
figures are of the same decks with the 40 ps step of the script as committed, run side by side
with plain `ngspice -b` from the script's own decks (build/run/run_a2/CORNER40, the `.tran` line
and the waveform's path changed) and read with `--analyse-only`. These runs released at 0.6 µs;
the script now releases at 0.8 µs (the bias cell's start-up bypass opens at about 0.7 µs at tt,
1.0 µs at ss: doc/blocks/bias.md), which is not yet run at tt or ss. One ngspice thread each,
the machine shared with other jobs (load average 3-6 on 8 cores).

| figure | tt_27C_1v80 | ss_125C_1v71 | limit / note |
|---|---|---|---|
| band_run_a; v_lock_ring_v / the model's vc_lock | 12; 0.9163 / 0.9188 | 14; 0.9605 / 0.9654 | the model's 1 GHz now 2.5 mV (tt) and 4.9 mV (ss) above run A's, where it was 12-24 mV below |
| kv_hz_per_v | 317 MHz/V | 287 MHz/V | |
| ring_fit_err_pct; ring_drift_pct | 0.0035; 0.050 | 0.0061; 0.103 | 0.05 (F7) |
| **A1** vc_park_pull_mv | 0.05 | 0.15 | ≤ 20 (row vc_park) |
| start_offset_ns | 2.08 | 2.18 | 2 ns planned |
| freq_error_ppm (last 16 periods of A1) | 72 | 178 | ≤ 1000 (row lock) |
| spe_before_trim_ps (fb late); spe_before_trim_settle_ps | 4312; 33 | 12029; 10 | printed; settled: ≤ 20 ps + 1 % |
| vc_lock_reset_v | 0.9167 | 0.9609 | |
| **A2** vc_preset_v; start_offset_a2_ns | 0.9159; −0.014 | 0.9575; −0.010 | |
| trim codes: written → after the search (trim_search_us) | 649 → 649 (3.33 µs: 649, 657, 653, 651, 650, 649) | 952 → 947 (5.51 µs, the longest: 952, 960, 956, 954, 953, then the walk down to 947) | |
| spe_run_a_ps (spread over 16 periods) | 5.4, fb late (9.7) | 452, fb early (12.3) | run A's own; the row reads run B |
| ref_spur_dbc (at 31.25 MHz) | −61.6 | −48.6 | ≤ −32 (row ref_spur) |
| ripple at k = 1..8, µV | 164, 24, 70, 12, 40, 6, 37, 146 | 806, 299, 269, 150, 157, 98, 112, 203 | ss: 452 ps of static error, the pump's pulses wide |
| step_error_pct | 7.3 | 14.8 | ≤ 20 (row model_match) |
| fn, ζ: transistor / model | 1.16 MHz, 0.58 / 1.08 MHz, 0.59 | 1.17 MHz, 1.03 / 0.97 MHz, 0.65 | fit residual 7.8 (tt), 12.7 (ss) ps rms |
| vc span after the releases (A1; A2) | 0.835-0.949; 0.897-0.927 V | 0.744-1.029; 0.880-1.009 V | the fit's span: v_lock ± about 0.19 V |

At tt the model's stored code was the balance: the search went up 8 and came back to 649, 5 ps
after trim. Both corners show a transient after the release that the preset alone does not
explain: at tt fb went 0.73 ns late by 0.87 µs and the error settled only by about 2.3 µs (the
bias cell's bypass opens at about 0.7 µs at tt, after this release), and the first decision
stepped up 8 on it. At ss the transient was larger: fb went 3.9 ns late within 0.26 µs of the release
and the loop settled near −580 ps (fb early) only by about 2.2 µs (the bias cell's start-up
bypass opens at about 1.0 µs at ss, inside it). The monitor's first decision (12 periods of
settling and 16 votes from 0.67 µs) fell in that transient, stepped up to 960 against the
settled error, and the steps and the walk (six codes) ended at 947 with fb still 452 ps early:
about 25 ps a code there, so the balance is some 18 codes lower, below the search's reach from
952. The model's 1 GHz point at ss is 4.9 mV above run A's fit (0.14 % in f: the transistor
ring's slow creep, 0.10 % over the fit run at ss, is not in the model's 30-45 ns reading).
ff: `SIGNOFF_CORNER=ff_m40C_1v89 python3 benches/run_a.py build/run/run_a2/ff` (the script as
committed: the fit in build/run/run_a2/ff/fit, 40 ps, the release at 0.8 µs). Band 9; the fitted
ring's 1 GHz at vc 0.7835 V, the model's 0.7839 V; Kv 311 MHz/V; ring_fit_err_pct 0.0014,
ring_drift_pct 0.028. A1: vc_park_pull_mv 0.12, start_offset_ns 1.85, freq_error_ppm 179,
spe_before_trim_ps 6733 (fb early; settle 53 ps), vc_lock_reset_v 0.7834. A1 cost 13.8 minutes
for 2.80 µs (4.9 minutes a µs), ring fit 1.3 minutes. A2 (stored code 277) had reached 2.3 µs of
at least 5.1 after 12 minutes and did not end in the time given to it (about 5 minutes a µs: 25-39
minutes for A2 at ff); no A2 figure at ff.


### Earlier runs (one deck of 8-10.6 µs)

Runs (one ngspice thread each, this machine shared with other jobs, load average about 12 on 8
cores): `SIGNOFF_CORNER=CORNER python3 benches/run_a.py build/run/run_a/tt_first --params
build/run/run_a/fit_tt/params.txt`, and the same with `ss_125C_1v71` and the ss parameter file.
The parameter files are `python3 model/fit.py build/run/run_a/fit_CORNER` of the same netlists.
Netlists of commit f0fc650 (the rebuilt sensing circuit; the first-cut ring, before commit
5ae8c53), a ring fit with 22 × 22 µm of MIM on the buffer (about 1 pF; now 15.66 µm, 0.5 pF),
the fixed timeline of four decisions (29 periods each). tt ran to its end; at ss the monitor's
search had not ended by the spur window (its walk, see doc/failures.md), so the ss figures below
the search are not there: "—".

| figure | tt_27C_1v80 | ss_125C_1v71 | limit / note |
|---|---|---|---|
| band_run_a (the model's) | 12 | 14 | |
| v_lock_ring_v (this fit) / the model's vc_lock | 0.9255 / 0.9134 | 0.7848 / 0.7609 | F7: the two rings 0.44 % (tt), 0.7 % (ss) apart |
| kv_hz_per_v | 349 MHz/V | 291 MHz/V | |
| ring_fit_err_pct (fit and check points) | 0.047 (read again from the run's waveform; the run printed 0.064, the drift then counted in) | not printed; the drift 0.14 | 0.05 (F7); the tt fit points alone 0.003 |
| ring_drift_pct | 0.064 | 0.14 | the transistor ring's own creep during the fit run |
| vc_park_pull_mv | 0.09 | 0.12 | ≤ 20 (row vc_park) |
| start_offset_ns | 2.10 | 1.95 | 2 ns planned |
| freq_error_ppm (last 16 periods before the write, 3.1 µs) | 34 | 215 | ≤ 1000 (row lock); ss still rings: the phase error moved 1.09-1.34 ns from 1.0 to 3.1 µs |
| spe_before_trim_ps (fb late) | 4038 | 1235 | printed (stretch ≤ 100) |
| trim codes: written → after the search | 632 → 640 (steps 632, 640, 644, 642, 641, 640) | 524 → walked to 545 at 8.70 µs, fb still 192 ps late at 544 | |
| spe_run_a_ps (16 periods after trim) | 14.4 (spread 2.9) | — | run A's own; the row reads run B |
| ref_spur_dbc (largest, at 31.25 MHz) | −61.0 | — | ≤ −32 (row ref_spur) |
| ripple at k = 1..8, µV | 159, 30, 66, 16, 41, 7, 36, 155 | — | 250 MHz is the sensing circuit's own sharing |
| step_error_pct | 7.3 | — | ≤ 20 (row model_match) |
| fn, ζ of the transistor response / the model's | 1.22 MHz, 0.56 / 1.13 MHz, 0.59 | — | fit residual 14 ps rms |
| cost: ring fit / loop deck | 1.2 min / 42.6 min (8.78 µs, 4.9 min per µs) | 1.3 min / about 44 min | plan 1.5-2 min per µs |

The tt fn and ζ are the same response fitted again in ps after the run (the run itself printed the
solver's start values, 1.59 MHz and 0.70: doc/failures.md).

With the ring of commit 5ae8c53 (lightly starved), the timeline that follows the logic (the step
18 periods after the search's end, the stop 38 later) and pemon of commit 18ac27e:

- **tt** (`build/run/run_a/tt`, the command above): the parameter file of the first-cut ring
  (band 12, stored code 632, as above), and the ring fit read 20 ns after each step. That ring
  follows a vc step with a time constant near 10 ns (tt, band 12, 0.85 → 0.95 V: 973.3 MHz, then
  983.9, 997.5, 1003.4, 1005.7 MHz in the first four 10 ns windows, 1006.8 MHz after 100 ns, then
  0.03 % per µs; scratch ring-only run build/run/run_a/vcstep.sp), so this fit is off by 0.41 %:
  this run's behavioural ring is not the transistor one to F7's 0.05 %. The fit now steps vc in
  rising order and reads each point 50 ns after its step.
- **ss** (`build/run/run_a/ss2`): the parameter file fitted again on this ring
  (`model/fit.py build/run/run_a/fit2_ss`) and the new fit order.

| figure | tt (first-cut ring's parameters) | ss (parameters of this ring) | limit / note |
|---|---|---|---|
| band_run_a; v_lock_ring_v / the model's vc_lock | 12; 0.9307 / 0.9134 | 14; 0.9536 / 0.9330 | |
| kv_hz_per_v | 338 MHz/V | 303 MHz/V | |
| ring_fit_err_pct; ring_drift_pct | 0.41; 0.39 | 0.0055; 0.105 | 0.05 (F7) |
| vc_park_pull_mv | 0.09 | 0.12 | ≤ 20 |
| start_offset_ns | 2.11 | 2.18 | |
| freq_error_ppm | 68 | 1.8 | ≤ 1000 |
| spe_before_trim_ps | 4262 | 9484 (code 512's V_eq far below 0.95 V at ss) | printed |
| trim codes: written → after the search (search time) | 632 → 648 (3.36 µs) | 815 → 835 (5.54 µs: steps, then the walk) | |
| spe_run_a_ps (spread over 16 periods) | 6.8 (11.2) | 15.0, fb early (19.4) | run A's own |
| ref_spur_dbc | −60.6 | −58.8 | ≤ −32 |
| ripple at k = 1..8, µV | 172, 23, 69, 15, 44, 6, 36, 158 | 236, 29, 90, 18, 54, 11, 40, 115 | |
| step_error_pct | 7.1 | 9.3 | ≤ 20 |
| fn, ζ: transistor / model | 1.19 MHz, 0.54 / 1.13 MHz, 0.59 | 1.12 MHz, 0.61 / 1.00 MHz, 0.61 | fit residual 7 (tt), 23 (ss) ps rms |
| cost: ring fit / loop deck | 2.2 min / 30.5 min (8.34 µs, 3.7 min per µs) | 1.6 min / 34.8 min (10.51 µs, 3.3 min per µs) | |

At ss vc rose to 1.052 V during the acquisition (park at 0.808 V, lock at 0.954 V), above the
fit's span (up to 1.010 V), where the behavioural ring goes on with the lock point's slope; the
figures after trim and the step stay inside the span (vc 0.93-0.98 V). At ss the search walked
20 codes above the stored 815 (the model's ring puts 1 GHz 20 mV lower than this fit again) and
ended at a reversal, inside its reach; at tt (first-cut ring's parameters) it ended at 648, 16 above the stored code.

## Cost

Run A is the ring fit (one core, 1-2 minutes), then A1 and A2 side by side (two cores); its wall
time is the ring fit plus A2.

- **The split.** A1 (the acquisition, 2.6-2.8 µs) and A2 (the stored calibration, search, spur
  window and step, 5.1-7.8 µs) replace one deck of 8.3-10.6 µs. A1 has no XSPICE device. A2 no
  longer carries the acquisition: it starts from the preset, so its length is the park, the search
  (87-172 periods, set by rtl/pemon.sv) and 44 periods after it.
- **The step after trim.** 26 periods of response instead of 38: the transistor and model
  responses are in their tails by 0.8 µs (fn near 1.1 MHz, ζ near 0.6; the ss2 response of the
  one-deck run moved less than 10 ps after 0.8 µs). A2 is the loop bench's longest path (A2 at ff
  took 40.5 minutes in the clean-clone CI run of 3c51ac1, with every bench at once), so the step was
  tried in A1 instead, after its lock at the reset code: the model's code written at 2.80 µs and the
  reference advanced 20 periods later (build/run/runa3/tt). The code's change moves the phase error
  from +4315 ps to near zero, and that transient takes the loop's own settling: −210 ps at 0.66 µs,
  within 30 ps only after about 1.2 µs. The step met it half-way: step_error_pct 29.4 % at tt, the
  fit at its bound (ζ = 3). A step there would need about 1.3 µs more of A1 at every corner, about
  the 26 periods it would save in A2; the step stays at A2's end.
- **Priorities.** A1 and run B run at a lower scheduling priority (nice 5), and the model bench
  too: A2, on the bench's longest path, keeps its core when the machine is oversubscribed.
- **The largest step: kept at 40 ps.** At 40 ps nearly every step is the largest (the median
  step of the one-deck run between edges was 40.0 ps), so the cost is set by it. With 100 ps
  (A2 at ss, 0.9 µs from the supply ramp: 2.0 minutes against 3.5) the 40 ps edges of the
  behavioural dividers were crossed in one or two steps: the feedback period read ±40 ps period to
  period against ±2 ps at 40 ps, the phase error 0.3 µs after the release 116 ps (2 %) apart, and
  A1 at ss ended with 11958 ps and 284 ppm against 12029 ps and 178 ppm at 40 ps (build/run/run_a2/ss
  against ss40). Not honest for a 20 ps question. 60 and 80 ps were tried on A1 at tt (the deck of
  the clean-clone CI run of 3c51ac1 with only the largest step changed; build/run/tmax): 31 % and
  46 % fewer time points, but the feedback period's spread over the last 16 periods grew from
  3.1 ps (40 ps) to 11.3 and 19.0 ps, fb − ref's from 8.9 to 15.3 and 42.3 ps, and the before-trim
  error moved from 4259 to 4322 and 4046 ps. Kept at 40 ps.
- **KLU** (`.options klu`) in both decks, as before.
- **trtol.** 7 in both decks: A1 has no XSPICE device, A2 sets `xtrtol=7` (ngspice lowers
  `trtol` to 1 for the whole circuit when an XSPICE device is present). The one-deck runs already
  ran at 7; 7 is the lock bench's and run B's loop deck's step control, so the three transistor
  loops are read alike. With 1 the sensing circuit's charge moved about 0.17 µA's worth
  (doc/failures.md); which is truer is not settled.

| cost (minutes of wall time, one core each; load average 3-6 on 8 cores) | tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|
| model/fit.py (before run A) | 4.7 (283 s; fit_ring_tb 163 s) | 4.6 (276 s; fit_ring_tb 142 s) |
| ring fit (run_a_ring.sp) | 1.5 | 1.1 |
| A1: 2.61 µs | 8.9 (3.4 min/µs) | 8.6 (3.3 min/µs) |
| A2 | 20.1 (5.43 µs, 3.7 min/µs) | 26.2 (7.60 µs, the longest search; 3.4 min/µs) |
| run A (ring fit + A2) | 21.6 | 27.3 |

At ff (the committed script, release at 0.8 µs) the ring fit took 1.3 minutes and A1 13.8 (2.80 µs,
4.9 minutes a µs); A2 ran at about the same speed and did not end in the time given (see Results).

The target was 20 minutes of wall time a corner for run A: not met. At tt (a search of 104
periods) run A took 21.6 minutes, at ss (the longest search, 172 periods) 27.3, against 30.5-44
for the one deck. With the release at 0.8 µs add about 0.7 minutes. A2 is 3.4-3.7 minutes of one
core per simulated µs, the same as the one deck; the saving is the simulated time only.
The whole `loop` bench at a corner is the fit (about 5 minutes), then run A beside run B: about
27-33 minutes at these speeds, against the budget of about 25. Run A takes two cores for
most of it and run B one: three corners at once take nine cores.

## Open

- Cost: see Cost; the longest search (172 periods) makes A2 7.8 µs, about 29 minutes at these
  speeds.
- The release at 0.8 µs (the committed timeline) is run at ff only (A1; A2 not ended); tt and ss
  ran 0.6 µs. A2 at ff has no figures.
- At ss the search ended 18 codes above the balance, out of reach (Results; doc/failures.md).
- The largest step between 40 and 100 ps, and `trtol` 1 against 7, are not settled by a run.
- The transistor ring creeps 0.05-0.10 % during the fit run (`ring_drift_pct`); the fit's
  0.05 % holds for the cubic at its points, not against that creep.
- The behavioural dividers take the divider's delays at the lock point only, and have no reset;
  ck4 into the sensing circuit carries 10 fF for div678 and div4_mon instead of their inputs.
- pemon's parameters are its defaults as compiled at the run's start.
