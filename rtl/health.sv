// Health, reference domain (R7): vc near an edge of its window, from the clocked comparators
// vc_hi (vc > 1.15 V) and vc_lo (vc < 0.55 V) sampled on the reference. EDGE_PERIODS periods in a
// row raise one vc_edge pulse (and vc_hi_evt or vc_lo_evt) per episode, only while the loop is
// reported locked; seq relocks on it or not as CTRL.policy says; the registers keep a sticky flag.
// The self-test word that a self-test report reads in one access (SELFTEST, made by friar_ctrl in
// the pclk domain from the synchronised status): [31:24] 0xA5 signature, [23:21] seq state,
// [20] lock, [19:16] band, [15:6] trim, [5] cal_fail, [4] trim at an end (0 or 1023), [3] band
// at an end with the trim at its end too, [2] vc_hi, [1] vc_lo, [0] reference lost.
module health #(
  parameter int EDGE_PERIODS = 16
) (
  input  logic        clk,            // reference
  input  logic        rst_n,
  input  logic        vc_hi,          // vcmon, sampled on the reference edge by the comparator
  input  logic        vc_lo,
  input  logic        armed,          // loop reported locked
  output logic        vc_edge,        // pulse
  output logic        vc_hi_evt,      // pulse
  output logic        vc_lo_evt,      // pulse
  output logic        vc_hi_s,
  output logic        vc_lo_s
);
  logic [4:0] n_hi, n_lo;
  logic       fired;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n_hi <= '0; n_lo <= '0; fired <= 1'b0; vc_edge <= 1'b0; vc_hi_evt <= 1'b0;
      vc_lo_evt <= 1'b0; vc_hi_s <= 1'b0; vc_lo_s <= 1'b0;
    end else begin
      vc_edge <= 1'b0; vc_hi_evt <= 1'b0; vc_lo_evt <= 1'b0;
      vc_hi_s <= vc_hi; vc_lo_s <= vc_lo;
      n_hi <= (vc_hi_s && armed) ? ((n_hi == 5'(EDGE_PERIODS)) ? n_hi : n_hi + 5'd1) : 5'd0;
      n_lo <= (vc_lo_s && armed) ? ((n_lo == 5'(EDGE_PERIODS)) ? n_lo : n_lo + 5'd1) : 5'd0;
      if (!armed || (!vc_hi_s && !vc_lo_s)) fired <= 1'b0;
      else if (!fired && (n_hi == 5'(EDGE_PERIODS - 1) || n_lo == 5'(EDGE_PERIODS - 1))) begin
        fired <= 1'b1; vc_edge <= 1'b1;
        vc_hi_evt <= (n_hi == 5'(EDGE_PERIODS - 1));
        vc_lo_evt <= (n_lo == 5'(EDGE_PERIODS - 1));
      end
    end
endmodule
