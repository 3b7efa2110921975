// The dividers, as counters (reset while en is low, as the transistor dividers' rstb):
//   rnm_div4    ck -> ck4 (/4, high for two ck periods: the sensing circuit's charge window)
//                     and ck2 (/2)
//   rnm_div678  ck4 -> fb: /6, /7, /8 for ratio 00, 01, 10 (N = 24, 28, 32)
//   rnm_div4mon ck4 -> ck16 (/4: the oscillator / 16 for the frequency monitor)
`timescale 1ns/1fs
module rnm_div4 (
  input  logic en,
  input  logic ck,
  output logic ck4,
  output logic ck2
);
  logic [1:0] q;
  initial begin q = '0; ck4 = 1'b0; ck2 = 1'b0; end
  always @(posedge ck or negedge en)
    if (!en) begin q = '0; ck4 = 1'b0; ck2 = 1'b0; end
    else begin
      q   = q + 2'd1;
      ck2 = q[0];
      ck4 = q[1];
    end
endmodule

module rnm_div678 (
  input  logic       en,
  input  logic       ck4,
  input  logic [1:0] ratio,
  output logic       fb
);
  logic [2:0] q;
  logic [3:0] div;
  initial begin q = '0; fb = 1'b0; end
  always @(posedge ck4 or negedge en)
    if (!en) begin q = '0; fb = 1'b0; end
    else begin
      div = (ratio == 2'b00) ? 4'd6 : (ratio == 2'b01) ? 4'd7 : 4'd8;
      q   = (4'(q) + 4'd1 >= div) ? 3'd0 : q + 3'd1;
      fb  = (4'(q) < (div >> 1));                       // rising edge at count 0
    end
endmodule

module rnm_div4mon (
  input  logic en,
  input  logic ck4,
  output logic ck16
);
  logic [1:0] q;
  initial begin q = '0; ck16 = 1'b0; end
  always @(posedge ck4 or negedge en)
    if (!en) begin q = '0; ck16 = 1'b0; end
    else begin
      q    = q + 2'd1;
      ck16 = q[1];
    end
endmodule
