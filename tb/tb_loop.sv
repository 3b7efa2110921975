// friar-clock logic bench: the real RTL (friar_ctrl) closed around the real-number models
// (model/rnm), self-checking. One case a run, chosen by +case=NAME; +params=FILE is the model's
// parameter file, +ratio=24|28|32 the ratio of the `lock` case, +seed=S the bbpd jitter's seed.
// Each check prints one line `CHECK <case> <name> PASS|FAIL <detail>`; figures print as
// `name = value`; the run ends with `CASE <case> END checks=<n> failed=<m>`. A run that ends any
// other way (a $fatal, a time-out) is a failed case for benches/logic.py.
// Always-on assertion (every case): while the lock output stays high over a 2.048 us window, the
// oscillator's edges in that window are N times the reference's periods in it, within 0.1 %
// (plus one edge): the output follows the reference it is given (a late edge lengthens it).
`timescale 1ns/1fs
module tb_loop;
  import rnm_pkg::*;

  // ---------------- bench handles on the models
  real ring_k  = 1.0;   // ring speed relative to the parameter file (temperature, supply)
  real bias_k  = 1.0;   // bias current (pump and sensing circuit)
  real issc_k  = 1.0;   // sensing current off its design
  real trim_k  = 1.0;   // trim step off its design
  real f_force = 0.0;   // Hz: forces the ring's frequency (frequency monitor case)
  real jit_s   = 0.0;   // bbpd sampling jitter, s rms
  real bb_adj  = 0.0;   // s added to the bbpd's offset (centres the phase in the retrim cases)

  // ---------------- reference: 31.25 MHz; can stop, be late, glitch
  localparam real TREF = 32.0;                  // ns
  logic refc = 1'b0;
  bit   ref_run = 1'b1;
  real  late_ns = 0.0;
  int   glitch_left = 0;
  int   n_ref = 0;
  int   n_ref_main = 0;                         // reference periods, glitch edges not counted
  real  t_ref_last = 0.0;
  initial begin
    #(3.0);
    forever begin
      if (!ref_run) begin
        refc = 1'b0;
        #(TREF / 2);
      end else begin
        refc = 1'b1;
        n_ref_main++;
        if (glitch_left > 0) begin
          // a 1 ns low notch 6 ns into the high phase: one extra rising edge
          #(6.0) refc = 1'b0;
          #(1.0) refc = 1'b1;
          #(TREF / 2 - 7.0);
          glitch_left--;
        end else #(TREF / 2);
        refc = 1'b0;
        #(TREF / 2 + late_ns);
        late_ns = 0.0;
      end
    end
  end
  always @(posedge refc) begin n_ref++; t_ref_last = $realtime; end

  // ---------------- APB clock 50 MHz and reset
  logic pclk = 1'b0;
  always #10 pclk = ~pclk;
  logic rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;

  // ---------------- the logic and the models
  logic en, dsm, r1, r0, cp_en, pfd_rst, vc_set, lock;
  logic [3:0] band;
  logic [9:0] trim;
  logic ck, ck4, ck2, ck16, fb, up, dn, bb, vc_hi, vc_lo, share;
  real  vc, slope, t0, i_pump, i_set, vx, cx, f_now;
  logic dc_cmp = 1'b0;
  logic [4:0] dc_sel;

  friar_ctrl dut (
    .rst_n(rst_n), .ref_clk(refc), .ck16(ck16), .bb(bb), .up(up), .dn(dn), .vc_hi(vc_hi),
    .vc_lo(vc_lo), .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .en(en), .band(band),
    .trim(trim), .dsm(dsm), .r1(r1), .r0(r0), .cp_en(cp_en), .pfd_rst(pfd_rst), .vc_set(vc_set),
    .lock(lock), .dc_cmp(dc_cmp), .dc_sel(dc_sel));

  rnm_ring    u_ring  (.en(en), .band(band), .vc(vc), .slope(slope), .t0(t0), .ring_k(ring_k),
                       .f_force(f_force), .ck(ck), .f_now(f_now));
  rnm_div4    u_div4  (.en(en), .ck(ck), .ck4(ck4), .ck2(ck2));
  rnm_div678  u_divn  (.en(en), .ck4(ck4), .ratio({r1, r0}), .fb(fb));
  rnm_div4mon u_divm  (.en(en), .ck4(ck4), .ck16(ck16));
  rnm_pfd     u_pfd   (.refc(refc), .fb(fb), .rst(pfd_rst), .up(up), .dn(dn));
  rnm_pump    u_pump  (.up(up), .dn(dn), .en(cp_en), .ratio({r1, r0}), .trim(trim), .bias_k(bias_k),
                       .i_pump(i_pump));
  rnm_ssc     u_ssc   (.ck4(ck4), .en(en), .set(vc_set), .ratio({r1, r0}), .trim(trim), .dsm(dsm),
                       .bias_k(bias_k), .issc_k(issc_k), .trim_k(trim_k), .share(share), .vx(vx),
                       .cx(cx));
  rnm_cp      u_cp    (.i_pump(i_pump), .i_set(i_set), .share(share), .vx(vx), .cx(cx), .vc(vc),
                       .slope(slope), .t0(t0));
  rnm_vcset   u_vcset (.set(vc_set), .vc(vc), .slope(slope), .t0(t0), .i_set(i_set));
  rnm_vcmon   u_vcmon (.refc(refc), .vc(vc), .slope(slope), .t0(t0), .hi(vc_hi), .lo(vc_lo));
  rnm_bbpd    u_bbpd  (.refc(refc), .fb(fb), .jit_s(jit_s), .off_adj(bb_adj), .bb(bb));

  // the duty-cycle monitor's cell (xschem/dcmon.sch) as its equation: at each falling reference
  // edge cmp = (D > tap), tap = (34 + sel) % of vdd, held until the next decision; clk_out's duty D
  // is the bench's duty_d while the oscillator runs, 0 while it is off
  real duty_d = 0.503;
  always @(negedge refc) begin
    bit d;
    d = (en ? duty_d : 0.0) > real'(34 + int'(dc_sel)) / 100.0;
    #(1.0) dc_cmp = d;
  end

  function automatic real vc_now();
    return vc + slope * (($realtime / 1.0e9) - t0);
  endfunction

  // ---------------- register map (rtl/regs.sv)
  localparam logic [7:0] A_CTRL = 8'h00, A_RATIO = 8'h04, A_BAND = 8'h08, A_TRIM = 8'h0C,
                         A_STATUS = 8'h10, A_FLAGS = 8'h14, A_FMON = 8'h18, A_FCNT = 8'h1C,
                         A_SELF = 8'h20, A_DB = 8'h24, A_COUNTS = 8'h28, A_DUTY = 8'h2C;
  localparam int F_LOL = 0, F_REFLOST = 1, F_VCHI = 2, F_VCLO = 3, F_TRIMEND = 4, F_BANDEND = 5,
                 F_CALFAIL = 6, F_ILLEGAL = 7, F_RETRIM = 8, F_DUTY = 9;

  // APB master: signals change on the falling pclk edge, the slave samples on the rising one
  task automatic apb_write(input logic [7:0] a, input logic [31:0] d, output bit err);
    @(negedge pclk);
    psel = 1'b1; pwrite = 1'b1; paddr = a; pwdata = d; penable = 1'b0;
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    err = pslverr;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] a, output logic [31:0] d, output bit err);
    @(negedge pclk);
    psel = 1'b1; pwrite = 1'b0; paddr = a; penable = 1'b0;
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    d = prdata; err = pslverr;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0;
  endtask

  function automatic logic [31:0] ctrl_word(bit en_b, bit stored, bit around, int k, bit policy,
                                             bit retrim);
    return {22'd0, 1'b0, retrim, policy, 4'(k), around, stored, en_b};
  endfunction

  // ---------------- checks
  string cname = "none";
  int n_checks = 0, n_failed = 0;
  task automatic check(string name, bit ok, string detail);
    n_checks++;
    if (!ok) n_failed++;
    $display("CHECK %s %s %s %s", cname, name, ok ? "PASS" : "FAIL", detail);
  endtask
  function automatic int ratio_n();
    return ({r1, r0} == 2'b00) ? 24 : ({r1, r0} == 2'b01) ? 28 : 32;
  endfunction

  // oscillator edges, phase error at the detector (fb rise - ref rise, ns, wrapped to +-T/2)
  longint n_ck = 0;
  always @(posedge ck) n_ck++;
  real e_ns = 0.0, e_sum = 0.0;
  int  e_n = 0;
  always @(posedge fb) begin
    e_ns = $realtime - t_ref_last;
    if (e_ns > TREF / 2) e_ns -= TREF;
    e_sum += e_ns; e_n++;
  end

  // always-on assertion: lock high over a whole window => right frequency
  int  lf_bad = 0, lf_windows = 0;
  bit  lock_dropped = 1'b0;
  always @(negedge lock) lock_dropped = 1'b1;
  initial begin
    longint c0;
    int r0c;
    real err, want;
    forever begin
      c0 = n_ck; r0c = n_ref_main; lock_dropped = !lock;
      #(2048.0);
      if (lock && !lock_dropped) begin
        lf_windows++;
        want = real'(ratio_n()) * real'(n_ref_main - r0c);
        err = absr(real'(n_ck - c0) - want);
        if (err > 0.001 * want + real'(ratio_n()) + 1.0) begin
          lf_bad++;
          $display("ASSERT lock_implies_frequency failed at %0.3f us: %0d edges for %0d periods, N = %0d",
                   $realtime / 1000.0, n_ck - c0, n_ref_main - r0c, ratio_n());
        end
      end
    end
  end

  // invariants of the outputs to the analog core, checked at every change (every case):
  // the pump is never on while vcset parks vc or the PFD is reset; lock is never shown with the
  // loop open; the ratio code is never 11 and changes only while the pump is off (the divider
  // changes ratio with the loop open); the band never changes while lock is shown
  int inv_bad = 0;
  task automatic inv_fail(string what);
    inv_bad++;
    if (inv_bad <= 5) $display("ASSERT invariant failed at %0.3f us: %s", $realtime / 1000.0, what);
  endtask
  always @(cp_en or vc_set or pfd_rst or lock) begin
    #0.001;
    if (cp_en && (vc_set || pfd_rst)) inv_fail("pump on while vc parked or PFD reset");
    if (lock && (!cp_en || vc_set || pfd_rst)) inv_fail("lock shown with the loop open");
  end
  real t_cpen_off = -1.0e9;
  always @(negedge cp_en) t_cpen_off = $realtime;
  always @(r1 or r0) begin
    if ({r1, r0} == 2'b11) inv_fail("ratio code 11");
    if (cp_en || $realtime - t_cpen_off < 1.0) inv_fail("ratio changed less than 1 ns after the pump went off");
  end
  always @(band) if (lock) inv_fail("band changed while lock shown");

  // relocks from LOCKED with no loss of lock behind them (vc near an edge, or a request):
  // the report policy must show none in the drift case
  int vc_relocks = 0;
  logic [2:0] st_prev = 3'd0;
  bit lol_prev = 1'b0;
  always @(posedge refc) begin
    if (st_prev == 3'd5 && dut.u_seq.state == 3'd2 && !lol_prev) vc_relocks++;
    st_prev  = dut.u_seq.state;
    lol_prev = dut.u_seq.ld_lol;
  end

  // phase error at the trim's start code (before the trim, R2): the mean over the 8 periods after
  // the first trim search of a run begins (the loop has settled there: a good frequency window)
  real spe_pre_ps = 1.0e9, t_trim_start = -1.0;
  initial begin
    real s0;
    int n0;
    wait (dut.u_seq.state == 3'd4);
    t_trim_start = $realtime;
    s0 = e_sum; n0 = e_n;
    #(8.0 * TREF);
    if (e_n > n0) spe_pre_ps = 1000.0 * (e_sum - s0) / real'(e_n - n0);
  end

  // ---------------- helpers
  real t_en = 0.0;
  task automatic enable(int n, bit stored = 0, bit around = 0, bit policy = 0);
    bit err;
    apb_write(A_RATIO, (n == 24) ? 0 : (n == 28) ? 1 : 2, err);
    apb_write(A_CTRL, ctrl_word(1, stored, around, 3, policy, 1), err);
    t_en = $realtime;
  endtask

  // wait for lock to rise (or time out); returns the time in us from t_en, or -1
  task automatic wait_lock(real timeout_us, output real lock_us);
    real tend;
    tend = $realtime + timeout_us * 1000.0;
    lock_us = -1.0;
    while ($realtime < tend && !lock) #(32.0);
    if (lock) lock_us = ($realtime - t_en) / 1000.0;
  endtask

  // mean phase error at the detector over n periods, ps
  task automatic phase_ps(int n, output real ps);
    e_sum = 0.0; e_n = 0;
    #(real'(n) * TREF);
    ps = (e_n > 0) ? 1000.0 * e_sum / real'(e_n) : 1.0e9;
  endtask

  function automatic real absr(real x);
    return (x < 0) ? -x : x;
  endfunction

  task automatic read_reg(input logic [7:0] a, output logic [31:0] d);
    bit err;
    apb_read(a, d, err);
  endtask

  // lock from enable at ratio n, with the figures of the model bench
  task automatic lock_case(int n, bit print_figs, output real lock_us);
    real ps, f;
    logic [31:0] st;
    enable(n);
    wait_lock(60.0, lock_us);
    check($sformatf("lock_%0d_within_20us", n), lock_us > 0 && lock_us <= 20.0,
          $sformatf("lock_us = %0.2f", lock_us));
    if (lock_us < 0) return;
    #(1000.0);
    phase_ps(64, ps);
    read_reg(A_STATUS, st);
    if (print_figs) begin
      $display("lock_us = %0.3f", lock_us);
      $display("band = %0d", band);
      $display("trim = %0d", trim);
      $display("vc_lock = %0.4f", vc_now());
      $display("spe_ps = %0.1f", ps);
      $display("spe_before_trim_ps = %0.1f", spe_pre_ps);
      $display("trim_search_us = %0.3f", (t_en + lock_us * 1000.0 - t_trim_start) / 1000.0);
    end
    check($sformatf("spe_%0d_after_trim", n), absr(ps) <= 100.0, $sformatf("%0.1f ps", ps));
    check($sformatf("vc_%0d_near_0v85", n), absr(vc_now() - 0.85) <= 0.2,
          $sformatf("vc = %0.3f V, band %0d", vc_now(), band));
    check($sformatf("status_lock_%0d", n), st[0] == 1'b1 && st[7:4] == band && st[17:8] == trim,
          $sformatf("STATUS = %08x", st));
    check($sformatf("trim_%0d_inside", n), trim != 0 && trim != 1023, $sformatf("trim %0d", trim));
  endtask

  // ---------------- a run that never ends is a failure, never a pass (limit in simulated time)
  initial begin
    #(4.0e6);
    $fatal(1, "tb_loop: case %s still running at 4 ms of simulated time", cname);
  end

  // ---------------- the cases
  initial begin
    string c;
    int n;
    real lus;
    if (!$value$plusargs("case=%s", c)) $fatal(1, "tb_loop: no +case=NAME");
    cname = c;
    if (!$value$plusargs("ratio=%d", n)) n = 32;
    if ($value$plusargs("issc_k=%f", issc_k)) $display("issc_k = %0.3f", issc_k);
    if ($value$plusargs("ring_k=%f", ring_k)) $display("ring_k = %0.3f", ring_k);
    if ($value$plusargs("jit_ps=%f", jit_s)) begin jit_s = jit_s * 1e-12; $display("jit_ps = %0.1f", jit_s * 1e12); end
    #(100.0);
    rst_n = 1'b1;
    #(200.0);
    case (c)
      "lock":            lock_case(n, 1, lus);
      "lock_24":         lock_case(24, 1, lus);
      "lock_28":         lock_case(28, 1, lus);
      "lock_32":         lock_case(32, 1, lus);
      "ref_stop":        case_ref_stop();
      "ref_stop_cal":    case_ref_stop_cal();
      "ref_late_start":  case_ref_late_start();
      "ref_late_edge":   case_ref_late_edge();
      "ref_glitch":      case_ref_glitch();
      "cal_fail":        case_cal_fail();
      "c1_far_error":    case_c1_far_error();
      "drift_relock":    case_drift(1);
      "drift_report":    case_drift(0);
      "drift_supply":    case_supply();
      "drift_slow":      case_drift_slow();
      "retrim_centred":  case_retrim(0);
      "retrim_offcentre": case_retrim(1);
      "ratio_write":     case_ratio_write();
      "stored_cal":      case_stored_cal();
      "illegal_regs":    case_illegal();
      "fmon":            case_fmon();
      "duty":            case_duty();
      default: $fatal(1, "tb_loop: unknown case %s", c);
    endcase
    check("lock_implies_frequency", lf_bad == 0,
          $sformatf("%0d of %0d locked windows off", lf_bad, lf_windows));
    check("output_invariants", inv_bad == 0, $sformatf("%0d violations", inv_bad));
    $display("CASE %s END checks=%0d failed=%0d", cname, n_checks, n_failed);
    $finish;
  end

  `include "tb_cases.svh"

`ifdef TB_TRACE
  tb_trace u_trace ();
`endif
endmodule
