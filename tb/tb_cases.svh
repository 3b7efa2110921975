// friar-clock logic bench: the cases (included by tb_loop.sv).

// R8: the reference stops for 3 us while locked, then returns.
task automatic case_ref_stop();
  real lus, t_stop, t_act;
  logic [31:0] d;
  lock_case(32, 0, lus);
  if (lus < 0) return;
  ref_run = 1'b0;
  t_stop = $realtime;
  t_act = -1.0;
  while ($realtime - t_stop < 1000.0) begin
    #(1.0);
    if (t_act < 0 && pfd_rst && !cp_en && vc_set && !lock) t_act = $realtime - t_stop;
  end
  check("ref_stop_acts_within_0u3", t_act >= 0 && t_act <= 300.0,
        $sformatf("pfd_rst, cp_en low, vc_set, lock low after %0.1f ns", t_act));
  read_reg(A_STATUS, d);
  check("ref_stop_status_not_locked", d[0] == 1'b0 && d[18] == 1'b1, $sformatf("STATUS = %08x", d));
  read_reg(A_FLAGS, d);
  check("ref_stop_flag", d[F_REFLOST] == 1'b1, $sformatf("FLAGS = %03x", d));
  #(1500.0);
  check("ref_stop_ring_runs", f_now > 0.7 * 1.0e9 && absr(vc_now() - 0.85) < 0.05,
        $sformatf("f = %0.1f MHz, vc = %0.3f V while the reference is away", f_now / 1e6, vc_now()));
  ref_run = 1'b1;
  t_en = $realtime;
  #(500.0);
  wait_lock(40.0, lus);
  $display("ref_stop_relock_us = %0.2f", lus);
  check("ref_stop_relocks", lus > 0 && lus <= 25.0, $sformatf("relocked %0.2f us after the reference returned", lus));
  read_reg(A_FLAGS, d);
  check("ref_stop_flag_sticky", d[F_REFLOST] == 1'b1, $sformatf("FLAGS = %03x", d));
  begin bit err; apb_write(A_FLAGS, 32'h1FF, err); end
  read_reg(A_FLAGS, d);
  check("ref_stop_flag_clears", d[F_REFLOST] == 1'b0, $sformatf("FLAGS = %03x after W1C", d));
endtask

// R8: the reference arrives 10 us after enable: nothing locks before it, then lock from its arrival.
task automatic case_ref_late_start();
  real lus;
  logic [31:0] d;
  bit seen_lock;
  ref_run = 1'b0;
  enable(32);
  seen_lock = 1'b0;
  repeat (1000) begin #(10.0); if (lock) seen_lock = 1'b1; end
  read_reg(A_STATUS, d);
  check("late_start_no_lock", !seen_lock && d[0] == 1'b0, $sformatf("STATUS = %08x", d));
  ref_run = 1'b1;
  t_en = $realtime;
  wait_lock(40.0, lus);
  $display("late_start_lock_us = %0.2f", lus);
  check("late_start_locks", lus > 0 && lus <= 20.5, $sformatf("lock %0.2f us after the reference arrived", lus));
endtask

// A reference edge 12 ns late while locked: a phase hit, not a lost reference.
task automatic case_ref_late_edge();
  real lus, ps;
  logic [31:0] d;
  lock_case(32, 0, lus);
  if (lus < 0) return;
  late_ns = 12.0;
  #(20000.0);
  read_reg(A_FLAGS, d);
  check("late_edge_not_lost", d[F_REFLOST] == 1'b0, $sformatf("FLAGS = %03x", d));
  $display("late_edge_lol = %0d", d[F_LOL]);
  wait_lock(40.0, lus);
  phase_ps(64, ps);
  check("late_edge_locked_after", lock && absr(ps) <= 100.0,
        $sformatf("lock %0d, phase error %0.1f ps 20 us after", lock, ps));
endtask

// A glitching reference: 16 periods in a row with an extra 1 ns notch.
task automatic case_ref_glitch();
  real lus, ps, t_g;
  logic [31:0] d;
  lock_case(32, 0, lus);
  if (lus < 0) return;
  glitch_left = 16;
  t_g = $realtime;
  #(5000.0);
  read_reg(A_FLAGS, d);
  $display("glitch_lol = %0d", d[F_LOL]);
  $display("glitch_ref_lost = %0d", d[F_REFLOST]);
  t_en = t_g;
  wait_lock(60.0, lus);
  #(2000.0);
  phase_ps(64, ps);
  check("glitch_locked_after", lock && absr(ps) <= 100.0,
        $sformatf("lock %0d, phase error %0.1f ps, %0.1f us after the glitches", lock, ps, ($realtime - t_g) / 1000.0));
endtask

// A calibration that cannot succeed: the sensing current 45 % high and a trim that moves it by
// only +-2 %: the trim ends at its end in the band found and in its neighbour.
task automatic case_cal_fail();
  logic [31:0] st, fl;
  bit seen_lock;
  issc_k = 1.45;
  trim_k = 0.04;
  enable(32);
  seen_lock = 1'b0;
  repeat (8000) begin #(10.0); if (lock) seen_lock = 1'b1; end
  read_reg(A_STATUS, st);
  read_reg(A_FLAGS, fl);
  $display("cal_fail_band = %0d", band);
  $display("cal_fail_trim = %0d", trim);
  check("cal_fail_never_locked", !seen_lock && st[0] == 1'b0, $sformatf("STATUS = %08x", st));
  check("cal_fail_reported", st[21] == 1'b1 && fl[F_CALFAIL] && fl[F_TRIMEND],
        $sformatf("STATUS = %08x FLAGS = %03x", st, fl));
endtask

// R7: -40 -> 125 C after lock: the ring slows from 1.17 to 0.82 of its tt speed and the bias
// current rises x1.8 (0.746 -> 1.34), over 120 us; then 30 us at 125 C.
// policy 1 (relock): vc near its edge relocks from band search and the loop ends locked.
// policy 0 (report): vc near its edge is flagged; no relock unless the lock is lost.
task automatic case_drift(bit policy);
  real lus, t_r, x, ps;
  logic [31:0] fl, cnts;
  int bad_relock;
  ring_k = 1.17; bias_k = 0.746;
  enable(32, 0, 0, policy);
  wait_lock(60.0, lus);
  check("drift_cold_lock", lus > 0, $sformatf("lock_us = %0.2f at -40 C", lus));
  if (lus < 0) return;
  t_r = $realtime;
  bad_relock = 0;
  while ($realtime - t_r < 120000.0) begin
    #(100.0);
    x = ($realtime - t_r) / 120000.0;
    ring_k = 1.17 + (0.82 - 1.17) * x;
    bias_k = 0.746 + (1.34 - 0.746) * x;
  end
  #(30000.0);
  read_reg(A_FLAGS, fl);
  read_reg(A_COUNTS, cnts);
  $display("drift_%s_flags = %03x", policy ? "relock" : "report", fl);
  $display("drift_%s_relocks = %0d", policy ? "relock" : "report", cnts[7:0]);
  check("drift_vc_edge_reported", fl[F_VCHI] || fl[F_VCLO], $sformatf("FLAGS = %03x", fl));
  phase_ps(64, ps);
  // the retrim (one code per 2048 periods) cannot follow a drift compressed into 120 us: the
  // phase after the ramp is printed, not judged; drift_slow judges the tracking
  $display("drift_%s_phase_ps_at_end = %0.1f", policy ? "relock" : "report", ps);
  if (policy) begin
    check("drift_relock_locked_at_end", lock && vc_now() > 0.55 && vc_now() < 1.15 && cnts[7:0] >= 1,
          $sformatf("lock %0d, vc %0.3f V, %0d relocks", lock, vc_now(), cnts[7:0]));
  end else begin
    check("drift_report_relock_only_after_lol", vc_relocks == 0,
          $sformatf("%0d relocks on vc near its edge, lol flag %0d", vc_relocks, fl[F_LOL]));
  end
endtask

// R7: 1.89 -> 1.71 V after lock: the ring slows 6 % (1.03 -> 0.97), the bias 1 %, over 100 us.
task automatic case_supply();
  real lus, t_r, x;
  logic [31:0] fl;
  bit dropped;
  ring_k = 1.03;
  enable(32);
  wait_lock(60.0, lus);
  check("supply_lock", lus > 0, $sformatf("lock_us = %0.2f at 1.89 V", lus));
  if (lus < 0) return;
  t_r = $realtime;
  dropped = 1'b0;
  while ($realtime - t_r < 100000.0) begin
    #(100.0);
    x = ($realtime - t_r) / 100000.0;
    ring_k = 1.03 + (0.97 - 1.03) * x;
    bias_k = 1.0 - 0.01 * x;
    if (!lock) dropped = 1'b1;
  end
  read_reg(A_FLAGS, fl);
  $display("supply_flags = %03x", fl);
  $display("supply_vc_end = %0.3f", vc_now());
  check("supply_stays_locked", !dropped && !fl[F_LOL] && !fl[F_VCHI] && !fl[F_VCLO],
        $sformatf("lock dropped %0d, FLAGS = %03x, vc %0.3f V", dropped, fl, vc_now()));
endtask

// R6: after lock the phase is centred on the flop (the bench moves the flop's offset onto the
// locked phase) with 10 ps rms of jitter: no retrim in three 2048-period windows. Off-centre
// (the flop reads the phase 30 ps late): exactly one retrim upward, then none.
task automatic case_retrim(bit off);
  real lus, ps;
  logic [31:0] c0, c1;
  int trim0;
  jit_s = 10e-12;
  enable(32);
  wait_lock(60.0, lus);
  check("retrim_lock", lus > 0, $sformatf("lock_us = %0.2f", lus));
  if (lus < 0) return;
  #(2000.0);
  phase_ps(256, ps);
  bb_adj = ps * 1e-12 - (off ? 30e-12 : 0.0);
  read_reg(A_COUNTS, c0);
  trim0 = trim;
  #(3.0 * 2048.0 * TREF + 500.0);
  read_reg(A_COUNTS, c1);
  if (off) begin
    $display("retrim_offcentre_changes = %0d", c1[15:8] - c0[15:8]);
    $display("retrim_offcentre_trim = %0d -> %0d", trim0, trim);
  end else begin
    $display("retrim_centred_changes = %0d", c1[15:8] - c0[15:8]);
    $display("retrim_centred_trim = %0d -> %0d", trim0, trim);
  end
  if (!off)
    check("retrim_none_on_centred_phase", c1[15:8] == c0[15:8] && trim == trim0,
          $sformatf("%0d retrims, trim %0d -> %0d", c1[15:8] - c0[15:8], trim0, trim));
  else
    check("retrim_one_up_off_centre", c1[15:8] - c0[15:8] == 1 && trim == trim0 + 1,
          $sformatf("%0d retrims, trim %0d -> %0d", c1[15:8] - c0[15:8], trim0, trim));
  check("retrim_stays_locked", lock == 1'b1, $sformatf("lock %0d", lock));
endtask

// A ratio write while locked (32 -> 24) relocks from band search at the new ratio.
task automatic case_ratio_write();
  real lus, t_w, ps;
  bit err, fell;
  lock_case(32, 0, lus);
  if (lus < 0) return;
  apb_write(A_RATIO, 32'd0, err);
  t_w = $realtime;
  fell = 1'b0;
  repeat (100) begin #(10.0); if (!lock) fell = 1'b1; end
  check("ratio_write_drops_lock", fell && !err, $sformatf("lock fell %0d within 1 us, pslverr %0d", fell, err));
  t_en = t_w;
  wait_lock(40.0, lus);
  $display("ratio_write_relock_us = %0.2f", lus);
  check("ratio_write_relocks", lus > 0 && lus <= 20.0 && ratio_n() == 24,
        $sformatf("relocked at N = %0d after %0.2f us, band %0d", ratio_n(), lus, band));
  #(1000.0);
  phase_ps(64, ps);
  check("ratio_write_spe", absr(ps) <= 100.0, $sformatf("%0.1f ps", ps));
endtask

// Stored calibration: band and trim written (the code found by a full search, plus 6), then the
// +-8 LSB search from it; no band search.
task automatic case_stored_cal();
  real lus, ps;
  int b0, t0c;
  bit err;
  lock_case(32, 0, lus);
  if (lus < 0) return;
  b0 = band; t0c = trim;
  apb_write(A_CTRL, ctrl_word(0, 0, 0, 3, 0, 1), err);
  #(2000.0);
  apb_write(A_BAND, b0, err);
  apb_write(A_TRIM, t0c + 6, err);
  apb_write(A_CTRL, ctrl_word(1, 1, 0, 3, 0, 1), err);
  t_en = $realtime;
  wait_lock(40.0, lus);
  #(1000.0);
  phase_ps(64, ps);
  $display("stored_lock_us = %0.2f", lus);
  $display("stored_trim = %0d (full search %0d)", trim, t0c);
  check("stored_locks", lus > 0 && band == b0 && absr(real'(trim) - real'(t0c)) <= 3.0 && absr(ps) <= 100.0,
        $sformatf("lock_us %0.2f, band %0d, trim %0d (full search %0d), phase %0.1f ps", lus, band, trim, t0c, ps));
endtask

// Illegal register values and accesses: refused with pslverr, nothing changed, flagged.
task automatic case_illegal();
  logic [31:0] d;
  bit err;
  apb_write(A_RATIO, 32'd3, err);
  read_reg(A_RATIO, d);
  check("illegal_ratio_3", err && d == 32'd2, $sformatf("pslverr %0d, RATIO reads %0d", err, d));
  read_reg(A_FLAGS, d);
  check("illegal_flagged", d[F_ILLEGAL] == 1'b1, $sformatf("FLAGS = %03x", d));
  apb_write(A_FLAGS, 32'h80, err);
  read_reg(A_FLAGS, d);
  check("illegal_flag_clears", d[F_ILLEGAL] == 1'b0 && !err, $sformatf("FLAGS = %03x", d));
  apb_write(A_FMON, 32'd8, err);
  read_reg(A_FMON, d);
  check("illegal_fmon_w_8", err && d[11:0] == 12'd2048, $sformatf("pslverr %0d, W %0d", err, d[11:0]));
  apb_write(A_FMON, 32'd4096, err);
  check("illegal_fmon_w_4096", err, $sformatf("pslverr %0d", err));
  apb_write(A_FMON, 32'd2048, err);
  check("legal_fmon_w_2048", !err, $sformatf("pslverr %0d", err));
  apb_write(A_DB, 32'd2000, err);
  read_reg(A_DB, d);
  check("illegal_deadband", err && d == 32'd768, $sformatf("pslverr %0d, DEADBAND %0d", err, d));
  apb_write(A_BAND, 32'd16, err);
  read_reg(A_BAND, d);
  check("illegal_band_16", err && d == 32'd8, $sformatf("pslverr %0d, BAND %0d", err, d));
  apb_write(A_STATUS, 32'd1, err);
  check("illegal_write_readonly", err, $sformatf("pslverr %0d", err));
  apb_read(8'h3C, d, err);
  check("illegal_address", err && d == 32'd0, $sformatf("pslverr %0d, data %08x", err, d));
  apb_write(8'h01, 32'd1, err);
  check("illegal_unaligned", err, $sformatf("pslverr %0d", err));
  apb_write(A_CTRL, 32'h8000_0001, err);
  read_reg(A_CTRL, d);
  check("illegal_ctrl_reserved", err && d[0] == 1'b0, $sformatf("pslverr %0d, CTRL %08x", err, d));
  read_reg(A_SELF, d);
  check("selftest_signature", d[31:24] == 8'hA5, $sformatf("SELFTEST = %08x", d));
endtask

// Frequency monitor against the model's output frequency (forced) at 750 ... 1000 MHz, W = 2048.
task automatic case_fmon();
  real fs[5] = '{750e6, 800e6, 875e6, 950e6, 1000e6};
  real fm, err, worst, t_s, t_done;
  logic [31:0] d;
  bit e;
  longint c0;
  worst = 0.0;
  f_force = fs[0];
  enable(32);
  #(3000.0);
  foreach (fs[i]) begin
    f_force = fs[i];
    #(200.0);
    apb_write(A_FMON, 32'd2048 | (32'd1 << 13), e);
    t_s = $realtime;
    c0 = n_ck;
    d = 0;
    while (!d[16] && $realtime - t_s < 120000.0) begin
      #(1000.0);
      read_reg(A_FCNT, d);
    end
    t_done = ($realtime - t_s) / 1000.0;
    fm = real'(d[15:0]) * 16.0 * 31.25e6 / 2048.0;
    err = 100.0 * absr(fm - fs[i]) / fs[i];
    if (err > worst) worst = err;
    $display("fmon_%0.0f_mhz = %0.3f count %0d err_pct %0.4f in %0.1f us", fs[i] / 1e6, fm / 1e6, d[15:0], err, t_done);
    check($sformatf("fmon_%0.0f_within_0p1pct_100us", fs[i] / 1e6), d[16] && err <= 0.1 && t_done <= 100.0,
          $sformatf("%0.4f %% in %0.1f us", err, t_done));
  end
  $display("fmon_error_pct = %0.4f", worst);
endtask

// R6/R7: a slow drift that the dead-band retrim is built to follow: the sensing current rises
// 2 % (about 20 codes) over 2 ms after lock, 10 ps rms of jitter on the flop; the phase must stay
// within 100 ps throughout, the lock high, and the trim must have moved down.
task automatic case_drift_slow();
  real lus, t_r, ps, worst;
  int trim0;
  bit dropped;
  jit_s = 10e-12;
  enable(32);
  wait_lock(60.0, lus);
  check("drift_slow_lock", lus > 0, $sformatf("lock_us = %0.2f", lus));
  if (lus < 0) return;
  #(2000.0);
  trim0 = trim;
  t_r = $realtime;
  worst = 0.0;
  dropped = 1'b0;
  while ($realtime - t_r < 2.0e6) begin
    issc_k = 1.0 + 0.02 * ($realtime - t_r) / 2.0e6;
    phase_ps(32, ps);
    if (absr(ps) > worst) worst = absr(ps);
    if (!lock) dropped = 1'b1;
  end
  $display("drift_slow_worst_phase_ps = %0.1f", worst);
  $display("drift_slow_trim = %0d -> %0d", trim0, trim);
  check("drift_slow_tracked", worst <= 100.0 && !dropped && trim < trim0 - 5,
        $sformatf("worst phase %0.1f ps, lock dropped %0d, trim %0d -> %0d", worst, dropped, trim0, trim));
endtask

// R8 during the calibration: the reference stops for 2 us in the middle of the band search, and
// again for 2 us in the middle of the trim search; each time the loop parks, and it locks in the end.
task automatic case_ref_stop_cal();
  real lus, t0s;
  bit seen_park1, seen_park2;
  enable(32);
  #(3000.0);                                    // in band search
  check("stop_cal_in_band_search", dut.u_seq.state == 3'd2, $sformatf("state %0d", dut.u_seq.state));
  ref_run = 1'b0;
  #(500.0);
  seen_park1 = pfd_rst && vc_set && !cp_en;
  #(1500.0);
  ref_run = 1'b1;
  t0s = $realtime;
  while (dut.u_seq.state != 3'd4 && $realtime - t0s < 40000.0) #(32.0);
  #(3000.0);                                    // in the trim search
  check("stop_cal_in_trim", dut.u_seq.state == 3'd4, $sformatf("state %0d", dut.u_seq.state));
  ref_run = 1'b0;
  #(500.0);
  seen_park2 = pfd_rst && vc_set && !cp_en && !lock;
  #(1500.0);
  ref_run = 1'b1;
  t_en = $realtime;
  wait_lock(40.0, lus);
  $display("stop_cal_relock_us = %0.2f", lus);
  check("stop_cal_parks_and_locks", seen_park1 && seen_park2 && lus > 0 && lus <= 25.0,
        $sformatf("parked %0d %0d, lock %0.2f us after the second return", seen_park1, seen_park2, lus));
endtask

// Rule C1: the sensing current 38 % low and the trim twice as strong (so that its range still
// reaches): before the trim the loop settles with fb late by more than half a reference period,
// where the flop reads the wrong sign. The lock detector must not take that steady error for a
// slip, and the trim search must take its direction from the PFD until the error is small.
task automatic case_c1_far_error();
  real lus, ps;
  bit far;
  issc_k = 0.62;
  trim_k = 2.0;
  enable(32);
  far = 1'b0;
  wait (dut.u_seq.state == 3'd4 || $realtime - t_en > 40000.0);
  repeat (4) begin #(32.0); if (dut.up_f) far = 1'b1; end
  wait_lock(60.0, lus);
  $display("c1_lock_us = %0.2f", lus);
  $display("c1_spe_before_trim_wrapped_ps = %0.1f", spe_pre_ps);
  check("c1_error_over_half_period_before_trim", far, $sformatf("up high at the falling edge: %0d", far));
  check("c1_locks_within_20us", lus > 0 && lus <= 20.0, $sformatf("lock_us = %0.2f", lus));
  if (lus < 0) return;
  #(1000.0);
  phase_ps(64, ps);
  check("c1_spe_after_trim", absr(ps) <= 100.0, $sformatf("%0.1f ps, trim %0d", ps, trim));
endtask

// Duty-cycle monitor (rtl/dcmon.sv, the cell as its equation in tb_loop.sv): the DUTY register
// follows clk_out's duty within two conversions (1.2 us), its health bit marks 45-55 % at the code
// boundaries (44.9 / 45.1 / 54.9 / 55.1 %), the sticky flag is raised while locked and clears
// by W1C, and the loop stays locked throughout.
task automatic case_duty();
  real lus, t_s, t_conv;
  logic [31:0] d;
  bit err;
  real ds[6] = '{0.503, 0.449, 0.451, 0.549, 0.551, 0.405};
  int  want[6] = '{16, 10, 11, 20, 21, 6};
  bit  out[6] = '{0, 1, 0, 0, 1, 1};
  duty_d = 0.503;
  lock_case(32, 0, lus);
  if (lus < 0) return;
  read_reg(A_DUTY, d);
  check("duty_valid_at_lock", d[5] && d[4:0] == 5'd16 && !d[6], $sformatf("DUTY = %02x", d));
  read_reg(A_FLAGS, d);
  check("duty_no_flag_at_50", !d[F_DUTY], $sformatf("FLAGS = %03x", d));
  foreach (ds[i]) begin
    duty_d = ds[i];
    #(1500.0);
    read_reg(A_DUTY, d);
    check($sformatf("duty_code_%0d", i), d[5] && int'(d[4:0]) == want[i] && d[6] == out[i],
          $sformatf("D = %0.3f: DUTY = %02x, code %0d (want %0d), outside %0d (want %0d)",
                    ds[i], d, d[4:0], want[i], d[6], out[i]));
  end
  read_reg(A_FLAGS, d);
  check("duty_flag_sticky", d[F_DUTY], $sformatf("FLAGS = %03x", d));
  duty_d = 0.425;
  t_s = $realtime;
  t_conv = -1.0;
  while ($realtime - t_s < 3000.0 && t_conv < 0) begin
    read_reg(A_DUTY, d);
    if (d[4:0] == 5'd8) t_conv = ($realtime - t_s) / 1000.0;
  end
  $display("duty_conversion_us = %0.3f", t_conv);
  check("duty_result_within_1u2s", t_conv > 0 && t_conv <= 1.2, $sformatf("%0.3f us", t_conv));
  duty_d = 0.503;
  #(1500.0);
  apb_write(A_FLAGS, 32'h200, err);
  read_reg(A_FLAGS, d);
  check("duty_flag_clears", !err && !d[F_DUTY], $sformatf("pslverr %0d, FLAGS = %03x", err, d));
  read_reg(A_DUTY, d);
  check("duty_back_at_50", d[4:0] == 5'd16 && !d[6], $sformatf("DUTY = %02x", d));
  read_reg(A_FLAGS, d);
  check("duty_lock_kept", lock && !d[F_LOL], $sformatf("lock %0d, FLAGS = %03x", lock, d));
endtask
