// ---- run_a_ctrl.sv  run A's phase-error monitor for d_cosim -----------------------------------
// Port order is the d_cosim order: inputs, then outputs; vectors MSB first.
`timescale 1ns / 1ps
module run_a_ctrl (
  input  logic       ref_clk,
  input  logic       bb,
  input  logic       up,
  input  logic       dn,
  input  logic       rst_n,
  input  logic       load,
  input  logic       start,
  input  logic [9:0] load_val,
  output logic [9:0] code,
  output logic       busy,
  output logic       step_req,
  output logic       fin
);
  localparam logic [3:0] K_FIRST = 4'd3;     // +-8 codes around the stored one
  // The settled window opens 40 periods after the last code change and is 16 periods long; the
  // 8 periods after it let it open later while the phase still drifts.
  localparam int HOLD_PERIODS = 64;
  localparam int STEP_PERIODS = 26;          // the step response's tail, fn near 1.1 MHz

  logic bb_f, up_f, dn_f, load_q, start_q, load_p, start_p, started, ended;
  logic done, end_hi, end_lo, retrimmed, retrim_end;
  logic [9:0] code_q;
  logic [7:0] since_change, after_step;

  // votes at the reference's falling edge, as friar_ctrl samples them
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin bb_f <= 1'b0; up_f <= 1'b0; dn_f <= 1'b0; end
    else begin bb_f <= bb; up_f <= up; dn_f <= dn; end

  // bench strobes
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin load_q <= 1'b0; start_q <= 1'b0; end
    else begin load_q <= load; start_q <= start; end
  assign load_p  = load & ~load_q;
  assign start_p = start & ~start_q;

  // hold, step and stop
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      started <= 1'b0; ended <= 1'b0; code_q <= '0; since_change <= '0; after_step <= '0;
      step_req <= 1'b0; fin <= 1'b0;
    end else begin
      code_q <= code;
      if (code != code_q) since_change <= '0;
      else if (since_change != 8'hff) since_change <= since_change + 8'd1;
      if (busy) started <= 1'b1;
      if (started && !busy) ended <= 1'b1;
      if (ended && code == code_q && since_change >= 8'(HOLD_PERIODS)) step_req <= 1'b1;
      if (step_req) begin
        after_step <= after_step + 8'd1;
        if (after_step == 8'(STEP_PERIODS - 1)) fin <= 1'b1;
      end
    end

  pemon u_pemon (
    .clk(ref_clk), .rst_n(rst_n), .load(load_p), .load_val(load_val), .start(start_p),
    .base(load_val), .k(K_FIRST), .retrim(1'b0), .deadband(11'd0), .bb_f(bb_f), .up_f(up_f),
    .dn_f(dn_f), .code(code), .busy(busy), .done(done), .end_hi(end_hi), .end_lo(end_lo),
    .retrimmed(retrimmed), .retrim_end(retrim_end)
  );
endmodule
