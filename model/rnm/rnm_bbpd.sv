// Bang-bang phase detector: a flop that samples fb at the reference's rising edge, delayed by
// bb_offset_s (fb late by the offset reads as balanced) and by a seeded Gaussian jitter of
// jit_s rms (the bench's handle on the loop's random jitter; 0 = none). bb = 1 when fb was still
// low at the sampling instant, i.e. fb late; an error beyond half a period reads with the wrong
// sign, as the transistor flop does (review rule C1). bb is valid 1 ns after the reference edge.
`timescale 1ns/1fs
module rnm_bbpd (
  input  logic refc,
  input  logic fb,
  input  real  jit_s,
  input  real  off_adj,     // s added to bb_offset_s (a bench's handle; 0 = the corner's flop)
  output logic bb
);
  import rnm_pkg::*;
  real off_s, r0, r1, f0, f1;
  int  seed;
  initial begin
    off_s = param("bb_offset_s");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    bb = 1'b0;
    r0 = -1.0; r1 = -1.0; f0 = -1.0; f1 = -1.0;
  end
  always @(posedge fb) begin r0 = r1; r1 = ($realtime / 1.0e9); end
  always @(negedge fb) begin f0 = f1; f1 = ($realtime / 1.0e9); end

  // level of fb at time ts from its last two rises and falls
  function automatic logic fb_at(real ts);
    real tl;
    logic lv;
    tl = -2.0; lv = 1'b0;
    if (r1 <= ts && r1 > tl) begin tl = r1; lv = 1'b1; end
    if (r0 <= ts && r0 > tl) begin tl = r0; lv = 1'b1; end
    if (f1 <= ts && f1 > tl) begin tl = f1; lv = 1'b0; end
    if (f0 <= ts && f0 > tl) begin tl = f0; lv = 1'b0; end
    return lv;
  endfunction

  always @(posedge refc) begin
    real ts, nz;
    ts = ($realtime / 1.0e9);
    nz = (jit_s > 0.0) ? jit_s * real'($dist_normal(seed, 0, 1000)) / 1000.0 : 0.0;
    #1;
    bb = ~fb_at(ts + off_s + off_adj + nz);
  end
endmodule
