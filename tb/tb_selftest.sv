// friar-clock self-test sequence: what a system's software does to check the clock generator's
// health over APB, run on the real RTL (friar_ctrl) closed around the real-number models
// (model/rnm). tools/selftest.py builds it, runs it per corner and ratio, and writes the report.
// Plusargs: +params=FILE (the model's parameter file), +ratio=24|28|32, +seed=S (bbpd jitter).
// The sequence, one ratio a run:
//   1. enable at the ratio (CTRL: en, retrim on, report policy); poll STATUS until lock
//   2. 1 us after lock: STATUS, FLAGS, SELFTEST, COUNTS, DEADBAND; the model's vc, frequency,
//      phase error at the detector and the bang-bang flop's votes (as the trim's monitor sees them)
//   3. frequency monitor: FMON window 2048 periods, start; poll FMON_CNT until valid; COUNTS and
//      FLAGS again after it, and the model's phase error and votes (one retrim window has passed);
//      then three more retrim windows: the trim code and phase at the end of each
//   4. reference watchdog: the reference stops for 2 us (STATUS must show it lost and no lock),
//      returns; poll STATUS until lock again; the sticky flag, then its clear (W1C)
//   5. every register address 0x00..0x3C read once (the duty-cycle monitor's field among them,
//      decoded by tools/selftest.py from rtl/regs.sv)
// With +define+SELFTEST_DCMON (tools/selftest.py sets it when friar_ctrl has the duty-cycle
// monitor's ports dc_cmp and dc_sel) the bench models the monitor's cell on the model's clock.
// Output: `name = value` lines, register words in decimal (`reg_status = ...`, `reg_XX = ...` for
// address 0xXX); a register access refused prints `reg_XX_err = 1`. The run ends with `SELFTEST END`; any other end (a $fatal, the
// 2 ms limit) is a failed run for tools/selftest.py. Nothing is judged here: the report judges.
// Cost: about 0.5 s of one core a run (about 450 us simulated), after a 30 s Verilator compile.
`timescale 1ns/1fs
module tb_selftest;
  localparam real TREF = 32.0;      // ns, 31.25 MHz
  localparam logic [7:0] A_CTRL = 8'h00, A_RATIO = 8'h04, A_STATUS = 8'h10, A_FLAGS = 8'h14,
                         A_FMON = 8'h18, A_FCNT = 8'h1C, A_SELF = 8'h20, A_DB = 8'h24,
                         A_COUNTS = 8'h28;

  // model handles at the parameter file's corner: no drift, no forced frequency, no offsets
  real k_one = 1.0, f_zero = 0.0, adj_zero = 0.0;
  real jit_s = 10e-12;              // flop jitter, s rms: as the logic bench's retrim cases

  // reference: 31.25 MHz; stops low while ref_on is 0
  logic refc = 1'b0;
  bit   ref_on = 1'b1;
  real  t_ref = 0.0;
  initial begin
    #(3.0);
    forever begin
      if (ref_on) refc = 1'b1;
      #(TREF / 2);
      refc = 1'b0;
      #(TREF / 2);
    end
  end
  always @(posedge refc) t_ref = $realtime;

  // APB: 50 MHz pclk; the master drives on the falling edge
  logic pclk = 1'b0;
  always #10 pclk = ~pclk;
  logic rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;

  // the logic and the models, wired as in the IP (spice/pll_core.spice's ports)
  logic en, dsm, r1, r0, cp_en, pfd_rst, vc_set, lock;
  logic [3:0] band;
  logic [9:0] trim;
  logic ck, ck4, ck2, ck16, fb, up, dn, bb, vc_hi, vc_lo, share;
  real  vc, slope, t0, i_pump, i_set, vx, cx, f_now;

`ifdef SELFTEST_DCMON
  logic dc_cmp = 1'b0;
  logic [4:0] dc_sel;
`endif
  friar_ctrl dut (
    .rst_n(rst_n), .ref_clk(refc), .ck16(ck16), .bb(bb), .up(up), .dn(dn), .vc_hi(vc_hi),
    .vc_lo(vc_lo), .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .en(en), .band(band),
    .trim(trim), .dsm(dsm), .r1(r1), .r0(r0), .cp_en(cp_en), .pfd_rst(pfd_rst), .vc_set(vc_set),
`ifdef SELFTEST_DCMON
    .dc_cmp(dc_cmp), .dc_sel(dc_sel),
`endif
    .lock(lock));
  rnm_ring    m_ring  (.en(en), .band(band), .vc(vc), .slope(slope), .t0(t0), .ring_k(k_one),
                       .f_force(f_zero), .ck(ck), .f_now(f_now));
  rnm_div4    m_div4  (.en(en), .ck(ck), .ck4(ck4), .ck2(ck2));
  rnm_div678  m_divn  (.en(en), .ck4(ck4), .ratio({r1, r0}), .fb(fb));
  rnm_div4mon m_divm  (.en(en), .ck4(ck4), .ck16(ck16));
  rnm_pfd     m_pfd   (.refc(refc), .fb(fb), .rst(pfd_rst), .up(up), .dn(dn));
  rnm_pump    m_pump  (.up(up), .dn(dn), .en(cp_en), .ratio({r1, r0}), .trim(trim), .bias_k(k_one),
                       .i_pump(i_pump));
  rnm_ssc     m_ssc   (.ck4(ck4), .en(en), .set(vc_set), .ratio({r1, r0}), .trim(trim), .dsm(dsm),
                       .bias_k(k_one), .issc_k(k_one), .trim_k(k_one), .share(share), .vx(vx),
                       .cx(cx));
  rnm_cp      m_cp    (.i_pump(i_pump), .i_set(i_set), .share(share), .vx(vx), .cx(cx), .vc(vc),
                       .slope(slope), .t0(t0));
  rnm_vcset   m_vcset (.set(vc_set), .vc(vc), .slope(slope), .t0(t0), .i_set(i_set));
  rnm_vcmon   m_vcmon (.refc(refc), .vc(vc), .slope(slope), .t0(t0), .hi(vc_hi), .lo(vc_lo));
  rnm_bbpd    m_bbpd  (.refc(refc), .fb(fb), .jit_s(jit_s), .off_adj(adj_zero), .bb(bb));

`ifdef SELFTEST_DCMON
  // the duty-cycle monitor's cell (xschem/dcmon.sch) as its equation: it averages clk_out into
  // vd = D vdd and, at each falling reference edge, cmp = (D > (34 + sel) %), held until the next
  // decision. D is the model's own: the ring's ck (the buffer is not modelled), each period's high
  // time over its period, averaged over about 16 periods as the cell's filter does (8 + 8 ns).
  real ck_rise = -1.0, ck_fall = -1.0, duty_m = 0.5;
  always @(negedge ck) ck_fall = $realtime;
  always @(posedge ck) begin
    if (ck_rise > 0.0 && ck_fall > ck_rise)
      duty_m += ((ck_fall - ck_rise) / ($realtime - ck_rise) - duty_m) / 16.0;
    ck_rise = $realtime;
  end
  always @(negedge refc) begin
    bit d;
    d = (en ? duty_m : 0.0) > real'(34 + int'(dc_sel)) / 100.0;
    #(1.0) dc_cmp = d;
  end
`endif

  // what the model shows beside the registers: vc now, the phase error at the detector (fb rise
  // minus ref rise, wrapped to +-T/2), the flop's votes at the reference's falling edge
  function automatic real vc_now();
    return vc + slope * (($realtime / 1.0e9) - t0);
  endfunction
  real e_sum = 0.0;
  int  e_n = 0, bb_ones = 0, bb_n = 0;
  always @(posedge fb) begin
    real e;
    e = $realtime - t_ref;
    if (e > TREF / 2) e -= TREF;
    e_sum += e; e_n++;
  end
  always @(negedge refc) begin bb_ones += int'(bb); bb_n++; end

  task automatic apb(input bit wr, input logic [7:0] a, input logic [31:0] d,
                     output logic [31:0] q, output bit err);
    @(negedge pclk);
    psel = 1'b1; pwrite = wr; paddr = a; pwdata = d; penable = 1'b0;
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    q = prdata; err = pslverr;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask
  task automatic rd(input logic [7:0] a, output logic [31:0] q);
    bit err;
    apb(1'b0, a, 32'd0, q, err);
  endtask
  task automatic wr(input logic [7:0] a, input logic [31:0] d);
    logic [31:0] q;
    bit err;
    apb(1'b1, a, d, q, err);
    if (err) $display("apb_write_refused = %0d", a);
  endtask
  // poll STATUS until bit `b` reads `v` or `timeout_us` passes; the time in us, or -1
  task automatic poll_status(int b, bit v, real timeout_us, output real t_us, output logic [31:0] st);
    real t_s;
    t_s = $realtime;
    t_us = -1.0;
    forever begin
      rd(A_STATUS, st);
      if (st[b] == v) begin t_us = ($realtime - t_s) / 1000.0; break; end
      if ($realtime - t_s > timeout_us * 1000.0) break;
    end
  endtask

  // a run that never ends is a failed run, never a pass (limit in simulated time)
  initial begin
    #(2.0e6);
    $fatal(1, "tb_selftest: still running at 2 ms of simulated time");
  end

  initial begin
    int n;
    real lus, t_s, t_us, dt;
    logic [31:0] st, q;
    bit err;
    if (!$value$plusargs("ratio=%d", n) || !(n == 24 || n == 28 || n == 32))
      $fatal(1, "tb_selftest: +ratio=24|28|32 needed");
    $display("ratio = %0d", n);
    #(100.0);
    rst_n = 1'b1;
    #(200.0);

    // 1. enable and lock
    wr(A_RATIO, (n == 24) ? 32'd0 : (n == 28) ? 32'd1 : 32'd2);
    wr(A_CTRL, 32'h119);            // en, around_k 3, policy 0 (report), retrim on
    poll_status(0, 1'b1, 60.0, lus, st);
    $display("lock_us = %0.3f", lus);
    $display("reg_status_at_lock = %0d", st);
    if (lus < 0) begin
      rd(A_FLAGS, q);  $display("reg_flags = %0d", q);
      rd(A_SELF, q);   $display("reg_selftest = %0d", q);
      $display("SELFTEST END");
      $finish;
    end

    // 2. the health registers 1 us after lock, and the model beside them
    #(1000.0);
    e_sum = 0.0; e_n = 0; bb_ones = 0; bb_n = 0;
    #(256.0 * TREF);
    $display("model_spe_ps = %0.2f", (e_n > 0) ? 1000.0 * e_sum / real'(e_n) : 1.0e9);
    $display("model_bb_ones = %0d", bb_ones);
    $display("model_bb_votes = %0d", bb_n);
    $display("model_vc_v = %0.5f", vc_now());
    $display("model_f_mhz = %0.4f", f_now / 1.0e6);
    $display("model_band = %0d", band);
    $display("model_trim = %0d", trim);
    rd(A_STATUS, q); $display("reg_status = %0d", q);
    rd(A_FLAGS, q);  $display("reg_flags = %0d", q);
    rd(A_SELF, q);   $display("reg_selftest = %0d", q);
    rd(A_COUNTS, q); $display("reg_counts = %0d", q);
    rd(A_DB, q);     $display("reg_deadband = %0d", q);
`ifdef SELFTEST_DCMON
    $display("model_duty = %0.5f", duty_m);
    rd(8'h2C, q);    $display("reg_duty = %0d", q);
`endif

    // 3. frequency monitor over 2048 reference periods
    wr(A_FMON, 32'd2048 | (32'd1 << 13));
    t_s = $realtime;
    q = '0;
    while (!q[16] && $realtime - t_s < 150000.0) begin
      #(500.0);
      rd(A_FCNT, q);
    end
    $display("fmon_window = 2048");
    $display("reg_fmon_cnt = %0d", q);
    $display("fmon_us = %0.2f", ($realtime - t_s) / 1000.0);
    rd(A_STATUS, q); $display("reg_status_after_fmon = %0d", q);
    rd(A_FLAGS, q);  $display("reg_flags_after_fmon = %0d", q);
    rd(A_COUNTS, q); $display("reg_counts_after_fmon = %0d", q);
    $display("model_trim_after_fmon = %0d", trim);
    e_sum = 0.0; e_n = 0; bb_ones = 0; bb_n = 0;
    #(256.0 * TREF);
    $display("model_spe_after_fmon_ps = %0.2f", (e_n > 0) ? 1000.0 * e_sum / real'(e_n) : 1.0e9);
    $display("model_bb_ones_after_fmon = %0d", bb_ones);
    $display("model_bb_votes_after_fmon = %0d", bb_n);
    // three more retrim windows: the trim code at the end of each (the retrim's trace)
    for (int k = 2; k <= 4; k++) begin
      #((2048.0 - 256.0) * TREF);
      e_sum = 0.0; e_n = 0;
      #(256.0 * TREF);
      $display("model_trim_w%0d = %0d", k, trim);
      $display("model_spe_w%0d_ps = %0.2f", k, (e_n > 0) ? 1000.0 * e_sum / real'(e_n) : 1.0e9);
    end
    rd(A_FLAGS, q);  $display("reg_flags_w4 = %0d", q);
    rd(A_COUNTS, q); $display("reg_counts_w4 = %0d", q);

    // 4. reference watchdog: the reference stops for 2 us, then returns
    ref_on = 1'b0;
    t_s = $realtime;
    poll_status(18, 1'b1, 2.0, t_us, st);
    $display("refmon_detect_us = %0.3f", t_us);
    $display("reg_status_ref_stopped = %0d", st);
    dt = 2000.0 - ($realtime - t_s);
    if (dt > 0) #(dt);
    rd(A_STATUS, q); $display("reg_status_ref_away = %0d", q);
    $display("model_vc_ref_away_v = %0.5f", vc_now());
    ref_on = 1'b1;
    poll_status(0, 1'b1, 60.0, t_us, st);
    $display("refmon_relock_us = %0.3f", t_us);
    rd(A_FLAGS, q);  $display("reg_flags_after_ref_stop = %0d", q);
    wr(A_FLAGS, 32'h1FF);
    rd(A_FLAGS, q);  $display("reg_flags_cleared = %0d", q);

    // 5. every register address once
    for (int a = 0; a < 64; a += 4) begin
      apb(1'b0, 8'(a), 32'd0, q, err);
      if (err) $display("reg_%02x_err = 1", a);
      else     $display("reg_%02x = %0d", a, q);
    end
    $display("SELFTEST END");
    $finish;
  end
endmodule
