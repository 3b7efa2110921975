// friar_ctrl: the clock generator's logic. Three clock domains:
//   ref   31.25 MHz reference: sequencer, band search, lock detection, trim search, monitors
//   ck16  oscillator / 16: the count that every frequency measurement reads, the reference
//         watchdog (alive while the reference is not, R8)
//   pclk  APB register port
// Between them: a Gray count (ck16 -> ref), two-flop synchronisers for levels and quasi-static
// buses, toggle synchronisers for events, and reset synchronisers (rst_n asserts asynchronously
// everywhere; it is also the APB PRESETn). bb, up and dn are sampled on the reference's falling
// edge (mid-period: bb settles just after the rising edge, and up or dn still high there means a
// phase error over half a period) and again on the rising edge.
module friar_ctrl (
  input  logic        rst_n,
  input  logic        ref_clk,        // reference (ref_in)
  input  logic        ck16,           // oscillator / 16
  input  logic        bb,             // bang-bang flop: 1 when fb is late
  input  logic        up,             // PFD up (ref leads)
  input  logic        dn,             // PFD dn (fb leads)
  input  logic        vc_hi,          // vc > 1.15 V (vcmon, clocked by the reference)
  input  logic        vc_lo,          // vc < 0.55 V
  input  logic        dc_cmp,         // duty-cycle monitor's comparator (dcmon, clocked by the reference)
  // APB
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // to the analog core (spice/pll_core.spice)
  output logic        en,
  output logic [3:0]  band,
  output logic [9:0]  trim,
  output logic        dsm,
  output logic        r1,
  output logic        r0,
  output logic        cp_en,
  output logic        pfd_rst,
  output logic        vc_set,
  output logic        lock,           // lock indication (also STATUS[0])
  output logic [4:0]  dc_sel          // duty-cycle monitor's tap code
);
  // ---------------- resets
  logic rst_r, rst_c, rst_p;
  friar_rstsync u_rr (.clk(ref_clk), .rst_n(rst_n), .rst_n_o(rst_r));
  friar_rstsync u_rc (.clk(ck16),    .rst_n(rst_n), .rst_n_o(rst_c));
  friar_rstsync u_rp (.clk(pclk),    .rst_n(rst_n), .rst_n_o(rst_p));

  // ---------------- ck16 domain: count and reference watchdog
  logic [15:0] gray;
  logic        ref_tog_r, ref_tog_f;   // flip on each rising / falling reference edge
  logic        ref_lost_c;
  ck16cnt u_cnt (.ck16(ck16), .rst_n(rst_c), .gray(gray));
  refmon  u_refmon (.ck16(ck16), .rst_n(rst_c), .ref_tog({ref_tog_f, ref_tog_r}), .ref_lost(ref_lost_c));

  // ---------------- reference domain: samplers
  logic bb_n, up_n, dn_n, bb_f, up_f, dn_f;
  always_ff @(negedge ref_clk or negedge rst_r)
    if (!rst_r) {bb_n, up_n, dn_n, ref_tog_f} <= 4'b0000;
    else        {bb_n, up_n, dn_n, ref_tog_f} <= {bb, up, dn, ~ref_tog_f};
  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) {bb_f, up_f, dn_f, ref_tog_r} <= 4'b0000;
    else        {bb_f, up_f, dn_f, ref_tog_r} <= {bb_n, up_n, dn_n, ~ref_tog_r};

  // cycle-slip catcher: a flop set at a falling reference edge while up is high and cleared
  // asynchronously as soon as up falls. Still set at the next rising edge means fb has not come
  // for a whole period: the PFD is slipping a cycle (fb slow). A steady error beyond half a period
  // (up high at every falling edge but falling before the next rising one) is not a slip. dn cannot
  // show a slip this way (every reference edge ends it); a slip either way moves the lock window's
  // count by N/16 >= 1.5 and is caught there within a window. Two flops on the rising edge: up
  // falls asynchronously to the reference.
  logic up_hold, up_w1, up_w;
  wire  up_clr_n = up & rst_r;
  always_ff @(negedge ref_clk or negedge up_clr_n)
    if (!up_clr_n) up_hold <= 1'b0; else up_hold <= 1'b1;
  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) {up_w, up_w1} <= 2'b00;
    else        {up_w, up_w1} <= {up_w1, up_hold};

  logic [15:0] gray_r, cnt16;
  friar_sync #(.W(16)) u_sgray (.clk(ref_clk), .rst_n(rst_r), .d(gray), .q(gray_r));
  always_comb
    for (int i = 0; i < 16; i++) cnt16[i] = ^(gray_r >> i);       // Gray to binary

  logic ref_lost_r;
  friar_sync u_slost (.clk(ref_clk), .rst_n(rst_r), .d(ref_lost_c), .q(ref_lost_r));

  // ---------------- registers (pclk) and their crossing into the reference domain
  logic        c_en, c_stored, c_around, c_policy, c_retrim, c_fcont;
  logic [3:0]  c_k, c_band, c_frac;
  logic [1:0]  c_ratio;
  logic [9:0]  c_trim;
  logic [11:0] c_fw;
  logic [10:0] c_db;
  logic        p_relock, p_fstart;
  logic [24:0] status_r, status_p;
  logic [15:0] fcount_p;
  logic [31:0] st_p;
  logic        pe_lol, pe_vchi, pe_vclo, pe_tend, pe_bend, pe_cfail, pe_retrim, pe_relock, pe_fdone;
  logic        ref_lost_p;
  logic [6:0]  duty_p;
  logic        pe_duty;

  regs u_regs (
    .pclk(pclk), .presetn(rst_p), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .en(c_en), .stored(c_stored), .around(c_around), .around_k(c_k), .policy(c_policy),
    .retrim_en(c_retrim), .ratio(c_ratio), .band_reg(c_band), .trim_reg(c_trim), .frac(c_frac),
    .fmon_w(c_fw), .fmon_cont(c_fcont), .deadband(c_db), .relock_pulse(p_relock),
    .fmon_start(p_fstart), .status(status_p), .fmon_count(fcount_p), .fmon_done(pe_fdone),
    .selftest(st_p), .ev_lol(pe_lol), .ev_ref_lost(ref_lost_p), .ev_vc_hi(pe_vchi),
    .ev_vc_lo(pe_vclo), .ev_trim_end(pe_tend), .ev_band_end(pe_bend), .ev_cal_fail(pe_cfail),
    .ev_retrim(pe_retrim), .ev_relock(pe_relock), .duty_st(duty_p), .ev_duty(pe_duty));

  localparam int CW = 1 + 1 + 1 + 4 + 1 + 1 + 2 + 4 + 10 + 4 + 12 + 1 + 11;
  logic [CW-1:0] ctl_p, ctl_r;
  logic          s_en, s_stored, s_around, s_policy, s_retrim, s_fcont;
  logic [3:0]    s_k, s_band, s_frac;
  logic [1:0]    s_ratio;
  logic [9:0]    s_trim;
  logic [11:0]   s_fw;
  logic [10:0]   s_db;
  assign ctl_p = {c_en, c_stored, c_around, c_k, c_policy, c_retrim, c_ratio, c_band, c_trim,
                  c_frac, c_fw, c_fcont, c_db};
  friar_sync #(.W(CW), .RST_VAL({1'b0, 1'b0, 1'b0, 4'd3, 1'b0, 1'b1, 2'b10, 4'd8, 10'd512,
                                 4'd0, 12'd2048, 1'b0, 11'd768}))
    u_sctl (.clk(ref_clk), .rst_n(rst_r), .d(ctl_p), .q(ctl_r));
  assign {s_en, s_stored, s_around, s_k, s_policy, s_retrim, s_ratio, s_band, s_trim,
          s_frac, s_fw, s_fcont, s_db} = ctl_r;

  logic r_relock, r_fstart;
  friar_evsync u_erl (.src_clk(pclk), .src_rst_n(rst_p), .src_pulse(p_relock),
                      .dst_clk(ref_clk), .dst_rst_n(rst_r), .dst_pulse(r_relock));
  friar_evsync u_efs (.src_clk(pclk), .src_rst_n(rst_p), .src_pulse(p_fstart),
                      .dst_clk(ref_clk), .dst_rst_n(rst_r), .dst_pulse(r_fstart));

  // ---------------- reference domain: the blocks
  logic [2:0] state;
  logic       q_en, q_vcset, q_pfdrst, q_cpen, bs_start, use_bs, pe_start, pe_retrim_mode;
  logic       trim_load, ld_run, ld_armed, q_lock, cal_fail, band_end, trim_end, relocked;
  logic [3:0] seq_band, bs_band, pe_k;
  logic [9:0] pe_base, trim_val, pe_code;
  logic       bs_done, bs_at_end, ld_good, ld_locked, ld_lol;
  logic       pe_done, pe_end_hi, pe_end_lo, pe_retrimmed, pe_retrim_end;
  logic       vc_edge, vc_hi_evt, vc_lo_evt, vc_hi_s, vc_lo_s;
  logic [1:0] ratio_use;
  logic [5:0] n;
  logic [15:0] fcount;
  logic       fbusy, fdone;

  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) ratio_use <= 2'b10;
    else if (state == 3'd0 || state == 3'd2) ratio_use <= s_ratio; // off or band search: loop open
  assign n = (ratio_use == 2'b00) ? 6'd24 : (ratio_use == 2'b01) ? 6'd28 : 6'd32;

  seq u_seq (
    .clk(ref_clk), .rst_n(rst_r), .en_req(s_en), .stored(s_stored), .around(s_around),
    .around_k(s_k), .reg_band(s_band), .reg_trim(s_trim), .relock_req(r_relock),
    .ref_lost(ref_lost_r), .vc_edge(vc_edge), .policy_relock(s_policy), .bs_done(bs_done),
    .bs_band(bs_band), .bs_at_end(bs_at_end), .ld_good(ld_good), .ld_locked(ld_locked),
    .ld_lol(ld_lol), .pe_done(pe_done), .pe_end_hi(pe_end_hi), .pe_end_lo(pe_end_lo),
    .pe_retrim_end(pe_retrim_end), .pe_code(pe_code), .state(state), .en(q_en),
    .vc_set(q_vcset), .pfd_rst(q_pfdrst), .cp_en(q_cpen), .bs_start(bs_start),
    .use_bs_band(use_bs), .band(seq_band), .pe_start(pe_start), .pe_base(pe_base), .pe_k(pe_k),
    .pe_retrim(pe_retrim_mode), .trim_load(trim_load), .trim_val(trim_val), .ld_run(ld_run),
    .ld_armed(ld_armed), .lock(q_lock), .cal_fail(cal_fail), .band_end(band_end),
    .trim_end(trim_end), .relocked(relocked));

  band_search u_bs (
    .clk(ref_clk), .rst_n(rst_r), .start(bs_start), .n(n), .cnt16(cnt16), .band(bs_band),
    .busy(), .done(bs_done), .at_end(bs_at_end));

  lock_det u_ld (
    .clk(ref_clk), .rst_n(rst_r), .run(ld_run), .armed(ld_armed), .n(n), .cnt16(cnt16),
    .up_w(up_w), .good(ld_good), .locked(ld_locked), .lol(ld_lol), .slip());

  pemon u_pe (
    .clk(ref_clk), .rst_n(rst_r), .load(trim_load), .load_val(trim_val), .start(pe_start),
    .base(pe_base), .k(pe_k), .retrim(pe_retrim_mode && s_retrim), .deadband(s_db),
    .bb_f(bb_f), .up_f(up_f), .dn_f(dn_f), .code(pe_code), .busy(), .done(pe_done),
    .end_hi(pe_end_hi), .end_lo(pe_end_lo), .retrimmed(pe_retrimmed),
    .retrim_end(pe_retrim_end));

  fmon u_fmon (
    .clk(ref_clk), .rst_n(rst_r), .en(q_en), .start(r_fstart), .cont(s_fcont), .w(s_fw),
    .cnt16(cnt16), .count(fcount), .busy(fbusy), .done(fdone));

  health u_health (
    .clk(ref_clk), .rst_n(rst_r), .vc_hi(vc_hi), .vc_lo(vc_lo), .armed(ld_armed), .vc_edge(vc_edge), .vc_hi_evt(vc_hi_evt), .vc_lo_evt(vc_lo_evt),
    .vc_hi_s(vc_hi_s), .vc_lo_s(vc_lo_s));

  // duty-cycle monitor (dcmon.sv): converts while the oscillator runs; an event when a result
  // leaves 45-55 % while the loop is reported locked
  logic [4:0] dc_duty;
  logic       dc_valid, dc_fault, dc_fault_d;
  dcmon u_dc (
    .clk(ref_clk), .rst_n(rst_r), .en(en), .cmp(dc_cmp), .sel(dc_sel), .duty(dc_duty),
    .valid(dc_valid), .fault(dc_fault), .done());
  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) dc_fault_d <= 1'b0; else dc_fault_d <= dc_fault && ld_armed;

  // ---------------- outputs to the analog core: registered in the reference domain; the
  // watchdog (ck16 flop) overrides pfd_rst, cp_en and vc_set while the reference is lost
  logic [3:0] acc;
  logic       o_vcset, o_pfdrst, o_cpen;
  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) begin
      en <= 1'b0; band <= 4'd8; trim <= 10'd512; dsm <= 1'b0; {r1, r0} <= 2'b10; acc <= '0;
      o_vcset <= 1'b1; o_pfdrst <= 1'b1; o_cpen <= 1'b0;
    end else begin
      en <= q_en;
      band <= use_bs ? bs_band : seq_band;
      trim <= pe_code;
      {dsm, acc} <= {1'b0, acc} + {1'b0, s_frac};   // first-order delta-sigma of the fraction
      {r1, r0} <= ratio_use;
      o_vcset <= q_vcset; o_pfdrst <= q_pfdrst; o_cpen <= q_cpen;
    end
  assign vc_set  = o_vcset  | ref_lost_c;
  assign pfd_rst = o_pfdrst | ref_lost_c;
  assign cp_en   = o_cpen   & ~ref_lost_c;
  assign lock    = q_lock   & ~ref_lost_c;

  // ---------------- status and events into pclk
  logic cal_fail_d, cal_fail_rise;
  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) cal_fail_d <= 1'b0; else cal_fail_d <= cal_fail;
  assign cal_fail_rise = cal_fail && !cal_fail_d;

  assign status_r = {fbusy, ratio_use, cal_fail, vc_lo_s, vc_hi_s, 1'b0, trim, band, state, q_lock};
  logic [24:0] status_r_p;
  logic        lock_p, ref_lost_pp;
  friar_sync #(.W(25)) u_sst (.clk(pclk), .rst_n(rst_p), .d(status_r), .q(status_r_p));
  friar_sync #(.W(2)) u_slk (.clk(pclk), .rst_n(rst_p), .d({lock, ref_lost_c}), .q({lock_p, ref_lost_pp}));
  assign ref_lost_p = ref_lost_pp;
  // lock and reference-lost read straight from their own domains, not through the frozen ref one
  assign status_p = {status_r_p[24:19], ref_lost_pp, status_r_p[17:1], lock_p};

  // the count holds for at least 16 reference periods after fmon's done; the registers take it on
  // the synchronised done pulse, three pclk edges later, so it needs no synchroniser of its own
  assign fcount_p = fcount;
  // the self-test word, made in the pclk domain from the synchronised status (health.sv's layout)
  logic st_trim_end, st_band_end;
  assign st_trim_end = (status_p[17:8] == 10'd0) || (status_p[17:8] == 10'd1023);
  assign st_band_end = (status_p[7:4] == 4'd0 && status_p[17:8] == 10'd0) ||
                       (status_p[7:4] == 4'd15 && status_p[17:8] == 10'd1023);
  assign st_p = {8'hA5, status_p[3:1], status_p[0], status_p[7:4], status_p[17:8], status_p[21],
                 st_trim_end, st_band_end, status_p[19], status_p[20], status_p[18]};

  friar_evsync u_e0 (.src_clk(ref_clk), .src_rst_n(rst_r), .src_pulse(ld_lol), .dst_clk(pclk), .dst_rst_n(rst_p), .dst_pulse(pe_lol));
  friar_evsync u_e1 (.src_clk(ref_clk), .src_rst_n(rst_r), .src_pulse(vc_hi_evt), .dst_clk(pclk), .dst_rst_n(rst_p), .dst_pulse(pe_vchi));
  friar_evsync u_e2 (.src_clk(ref_clk), .src_rst_n(rst_r), .src_pulse(vc_lo_evt), .dst_clk(pclk), .dst_rst_n(rst_p), .dst_pulse(pe_vclo));
  friar_evsync u_e3 (.src_clk(ref_clk), .src_rst_n(rst_r), .src_pulse(trim_end | pe_retrim_end), .dst_clk(pclk), .dst_rst_n(rst_p), .dst_pulse(pe_tend));
  friar_evsync u_e4 (.src_clk(ref_clk), .src_rst_n(rst_r), .src_pulse(band_end), .dst_clk(pclk), .dst_rst_n(rst_p), .dst_pulse(pe_bend));
  friar_evsync u_e5 (.src_clk(ref_clk), .src_rst_n(rst_r), .src_pulse(cal_fail_rise), .dst_clk(pclk), .dst_rst_n(rst_p), .dst_pulse(pe_cfail));
  friar_evsync u_e6 (.src_clk(ref_clk), .src_rst_n(rst_r), .src_pulse(pe_retrimmed), .dst_clk(pclk), .dst_rst_n(rst_p), .dst_pulse(pe_retrim));
  friar_evsync u_e7 (.src_clk(ref_clk), .src_rst_n(rst_r), .src_pulse(relocked), .dst_clk(pclk), .dst_rst_n(rst_p), .dst_pulse(pe_relock));
  friar_sync #(.W(7)) u_sdc (.clk(pclk), .rst_n(rst_p), .d({dc_fault, dc_valid, dc_duty}), .q(duty_p));
  friar_evsync u_e9 (.src_clk(ref_clk), .src_rst_n(rst_r), .src_pulse(dc_fault && ld_armed && !dc_fault_d), .dst_clk(pclk), .dst_rst_n(rst_p), .dst_pulse(pe_duty));
  friar_evsync u_e8 (.src_clk(ref_clk), .src_rst_n(rst_r), .src_pulse(fdone), .dst_clk(pclk), .dst_rst_n(rst_p), .dst_pulse(pe_fdone));
endmodule
