// vcmon: two clocked comparators, sampled at the reference's rising edge and held for the period
// (outputs valid 1 ns after the edge): hi = vc > vcmon_hi, lo = vc < vcmon_lo.
`timescale 1ns/1fs
module rnm_vcmon (
  input  logic refc,
  input  real  vc,
  input  real  slope,
  input  real  t0,
  output logic hi,
  output logic lo
);
  import rnm_pkg::*;
  real th_hi, th_lo;
  initial begin
    th_hi = param("vcmon_hi");
    th_lo = param("vcmon_lo");
    hi = 1'b0;
    lo = 1'b0;
  end
  always @(posedge refc) begin
    real v;
    v = vc + slope * (($realtime / 1.0e9) - t0);
    #1;
    hi = (v > th_hi);
    lo = (v < th_lo);
  end
endmodule
