// Run A's logic: the RTL phase-error monitor (rtl/pemon.sv) as d_cosim runs it in ngspice.
// The bench writes the stored calibration (load_val, a rising edge on load) and starts the search
// around it (a rising edge on start: base = load_val, first step 2^K_FIRST; pemon settles before
// each decision and may walk on one code at a time, so the search's length varies). bb, up and dn
// come from the transistor bang-bang flop and PFD through adc_bridges; as in friar_ctrl, they are
// sampled at the reference's falling edge. code drives the sensing circuit's trim through
// dac_bridges. When the search ends, the wrapper waits AFTER_PERIODS (the periods after trim that
// give the spur and run A's own phase error), then raises step_req at a falling reference edge (the
// bench advances the reference's phase by 500 ps then, in its low half), and fin STEP_PERIODS
// later (the bench stops there).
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
  localparam logic [3:0] K_FIRST  = 4'd3;   // +-8 LSB first step: 8, 4, 2, 1 (F9)
  localparam int AFTER_PERIODS    = 18;
  localparam int STEP_PERIODS     = 26;   // 0.83 us: the response is in its tail by 0.8 us (fn near 1.1 MHz, zeta near 0.6)
  logic bb_f, up_f, dn_f, load_q, start_q, load_p, start_p, started, ended;
  logic done, end_hi, end_lo, retrimmed, retrim_end;
  logic [7:0] cnt;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin bb_f <= 1'b0; up_f <= 1'b0; dn_f <= 1'b0; end
    else begin bb_f <= bb; up_f <= up; dn_f <= dn; end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin load_q <= 1'b0; start_q <= 1'b0; end
    else begin load_q <= load; start_q <= start; end
  assign load_p  = load & ~load_q;
  assign start_p = start & ~start_q;

  // after the search: count periods at the falling edge (the reference is low for half a period)
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin started <= 1'b0; ended <= 1'b0; cnt <= '0; step_req <= 1'b0; fin <= 1'b0; end
    else begin
      if (busy) started <= 1'b1;
      if (started && !busy) ended <= 1'b1;
      if (ended) begin
        cnt <= cnt + 8'd1;
        if (cnt == 8'(AFTER_PERIODS - 1)) step_req <= 1'b1;
        if (cnt == 8'(AFTER_PERIODS + STEP_PERIODS - 1)) fin <= 1'b1;
      end
    end

  pemon u_pemon (
    .clk(ref_clk), .rst_n(rst_n), .load(load_p), .load_val(load_val), .start(start_p),
    .base(load_val), .k(K_FIRST), .retrim(1'b0), .deadband(11'd0), .bb_f(bb_f), .up_f(up_f),
    .dn_f(dn_f), .code(code), .busy(busy), .done(done), .end_hi(end_hi), .end_lo(end_lo),
    .retrimmed(retrimmed), .retrim_end(retrim_end)
  );
endmodule
