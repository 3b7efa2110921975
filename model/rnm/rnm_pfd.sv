// Tri-state phase-frequency detector: up rises on ref, dn on fb; when both are high they fall
// together pfd_on_s later (the reset delay: the width of both pulses at zero phase error).
// rst holds both low and ignores edges.
`timescale 1ns/1fs
module rnm_pfd (
  input  logic refc,
  input  logic fb,
  input  logic rst,
  output logic up,
  output logic dn
);
  import rnm_pkg::*;
  real ton_ns;
  wire both = up & dn;
  initial begin
    ton_ns = param("pfd_on_s") * 1e9;
    up = 1'b0;
    dn = 1'b0;
  end
  always @(posedge refc) if (!rst) up = 1'b1;
  always @(posedge fb)   if (!rst) dn = 1'b1;
  always @(posedge rst) begin up = 1'b0; dn = 1'b0; end
  always @(posedge both) begin
    #(ton_ns);
    up = 1'b0;
    dn = 1'b0;
  end
endmodule
