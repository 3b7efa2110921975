// APB (AMBA 3) register slave, pclk domain. pready is always 1; pslverr marks an access that was
// refused: an unknown address, a write to a read-only register, or an illegal value (a ratio code
// 3, a monitor window outside 16..2048, a dead band over 1023, any reserved bit set). A refused
// write changes nothing and sets the sticky `illegal` flag.
//   0x00 CTRL     RW  [0] en  [1] stored  [2] around  [6:3] around_k (3)  [7] policy (1 relock on vc
//                     near an edge, 0 report)  [8] retrim_en (1)  [9] relock (write 1, reads 0)
//   0x04 RATIO    RW  [1:0] 00 N=24, 01 N=28, 10 N=32 (reset 10); a write relocks from band search
//   0x08 BAND     RW  [3:0] stored band (reset 8), used with CTRL.stored at enable
//   0x0C TRIM     RW  [9:0] stored trim (reset 512)  [19:16] delta-sigma fraction (reset 0)
//   0x10 STATUS   RO  [0] lock [3:1] state [7:4] band [17:8] trim [18] ref lost [19] vc_hi
//                     [20] vc_lo [21] cal_fail [23:22] ratio in use [24] fmon busy
//   0x14 FLAGS    W1C [0] loss of lock [1] reference lost [2] vc high [3] vc low [4] trim end
//                     [5] band end [6] calibration failed [7] illegal access [8] retrim made
//                     [9] duty of clk_out outside 45-55 % while locked
//   0x18 FMON     RW  [11:0] window W (reset 2048) [12] continuous [13] start (write 1, reads 0)
//   0x1C FMON_CNT RO  [15:0] count [16] valid (a window ended since the last start)
//   0x20 SELFTEST RO  health self-test word (health.sv)
//   0x24 DEADBAND RW  [10:0] retrim dead band in bb counts over 2048 periods (reset 768)
//   0x28 COUNTS   RO  [7:0] relocks [15:8] retrims (both saturate at 255)
//   0x2C DUTY     RO  [4:0] duty code c of clk_out (dcmon.sv: 34 + c to 35 + c %, read 34.5 + c %)
//                     [5] valid (a conversion has ended since the oscillator started)
//                     [6] outside 45-55 % (c <= 10 or c >= 21), live
module regs (
  input  logic        pclk,
  input  logic        presetn,        // synchronised to pclk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // control, to the reference domain (synchronised there)
  output logic        en,
  output logic        stored,
  output logic        around,
  output logic [3:0]  around_k,
  output logic        policy,
  output logic        retrim_en,
  output logic [1:0]  ratio,
  output logic [3:0]  band_reg,
  output logic [9:0]  trim_reg,
  output logic [3:0]  frac,
  output logic [11:0] fmon_w,
  output logic        fmon_cont,
  output logic [10:0] deadband,
  output logic        relock_pulse,   // pclk pulse: ratio write or CTRL.relock
  output logic        fmon_start,     // pclk pulse
  // status, synchronised into pclk by friar_ctrl
  input  logic [24:0] status,
  input  logic [15:0] fmon_count,
  input  logic        fmon_done,      // pclk pulse
  input  logic [31:0] selftest,
  input  logic [6:0]  duty_st,        // {outside, valid, code}, synchronised into pclk
  input  logic        ev_lol, ev_ref_lost, ev_vc_hi, ev_vc_lo, ev_trim_end, ev_band_end,
  input  logic        ev_cal_fail, ev_retrim, ev_relock,  // pclk pulses (ev_ref_lost: level)
  input  logic        ev_duty         // pclk pulse
);
  logic [9:0]  flags;
  logic        fvalid;
  logic [7:0]  n_relock, n_retrim;
  wire         wr   = psel && penable && pwrite;
  wire         rd   = psel && penable && !pwrite;
  wire  [5:0]  a    = paddr[7:2];
  logic        bad;                   // this access is refused

  assign pready = 1'b1;

  always_comb begin
    bad = 1'b0;
    if (paddr[1:0] != 2'b00) bad = 1'b1;
    else case (a)
      6'h00: bad = pwrite && (pwdata[31:10] != '0);
      6'h01: bad = pwrite && (pwdata[31:2] != '0 || pwdata[1:0] == 2'b11);
      6'h02: bad = pwrite && (pwdata[31:4] != '0);
      6'h03: bad = pwrite && (pwdata[31:20] != '0 || pwdata[15:10] != '0);
      6'h04, 6'h07, 6'h08, 6'h0A, 6'h0B: bad = pwrite;
      6'h05: bad = pwrite && (pwdata[31:10] != '0);
      6'h06: bad = pwrite && (pwdata[31:14] != '0 || pwdata[11:0] < 12'd16 || pwdata[11:0] > 12'd2048);
      6'h09: bad = pwrite && (pwdata[31:11] != '0 || pwdata[10:0] > 11'd1023);
      default: bad = 1'b1;
    endcase
  end
  assign pslverr = psel && penable && bad;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      en <= 1'b0; stored <= 1'b0; around <= 1'b0; around_k <= 4'd3; policy <= 1'b0;
      retrim_en <= 1'b1; ratio <= 2'b10; band_reg <= 4'd8; trim_reg <= 10'd512; frac <= '0;
      fmon_w <= 12'd2048; fmon_cont <= 1'b0; deadband <= 11'd768; relock_pulse <= 1'b0;
      fmon_start <= 1'b0; flags <= '0; fvalid <= 1'b0; n_relock <= '0; n_retrim <= '0;
    end else begin
      relock_pulse <= 1'b0; fmon_start <= 1'b0;
      if (wr && !bad) case (a)
        6'h00: begin
          {retrim_en, policy, around_k, around, stored, en} <= pwdata[8:0];
          relock_pulse <= pwdata[9];
        end
        6'h01: begin ratio <= pwdata[1:0]; relock_pulse <= 1'b1; end
        6'h02: band_reg <= pwdata[3:0];
        6'h03: begin trim_reg <= pwdata[9:0]; frac <= pwdata[19:16]; end
        6'h05: flags <= flags & ~pwdata[9:0];
        6'h06: begin
          fmon_w <= pwdata[11:0]; fmon_cont <= pwdata[12]; fmon_start <= pwdata[13];
          if (pwdata[13]) fvalid <= 1'b0;
        end
        6'h09: deadband <= pwdata[10:0];
        default: ;
      endcase
      // sticky flags: set after the write so that an event in the same cycle is never lost
      if (psel && penable && bad) flags[7] <= 1'b1;
      if (ev_lol)       flags[0] <= 1'b1;
      if (ev_ref_lost)  flags[1] <= 1'b1;
      if (ev_vc_hi)     flags[2] <= 1'b1;
      if (ev_vc_lo)     flags[3] <= 1'b1;
      if (ev_trim_end)  flags[4] <= 1'b1;
      if (ev_band_end)  flags[5] <= 1'b1;
      if (ev_cal_fail)  flags[6] <= 1'b1;
      if (ev_retrim)    flags[8] <= 1'b1;
      if (ev_duty)      flags[9] <= 1'b1;
      if (fmon_done)    fvalid   <= 1'b1;
      if (ev_relock && n_relock != 8'hFF) n_relock <= n_relock + 8'd1;
      if (ev_retrim && n_retrim != 8'hFF) n_retrim <= n_retrim + 8'd1;
    end

  logic [15:0] fcount;
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) fcount <= '0;
    else if (fmon_done) fcount <= fmon_count;

  always_comb begin
    prdata = '0;
    if (rd && !bad) case (a)
      6'h00: prdata = {23'd0, retrim_en, policy, around_k, around, stored, en};
      6'h01: prdata = {30'd0, ratio};
      6'h02: prdata = {28'd0, band_reg};
      6'h03: prdata = {12'd0, frac, 6'd0, trim_reg};
      6'h04: prdata = {7'd0, status};
      6'h05: prdata = {22'd0, flags};
      6'h06: prdata = {18'd0, 1'b0, fmon_cont, fmon_w};
      6'h07: prdata = {15'd0, fvalid, fcount};
      6'h08: prdata = selftest;
      6'h09: prdata = {21'd0, deadband};
      6'h0A: prdata = {16'd0, n_retrim, n_relock};
      6'h0B: prdata = {25'd0, duty_st};
      default: prdata = '0;
    endcase
  end
endmodule
