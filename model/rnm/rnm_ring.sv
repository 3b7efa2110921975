// Ring oscillator with a 4-bit band:
//   f = ring_k * (f085_band + kv_band (vc - 0.85) + kv2_band (vc - 0.85)^2)
// evaluated at every half period from vc now (vc within 0..vdd). ring_k is the drift of the
// ring's speed relative to the parameter file's corner (temperature and supply ramps, R7).
// f_force > 0 replaces the equation (the frequency monitor's bench sets the output frequency).
// en low stops the ring with ck low.
`timescale 1ns/1fs
module rnm_ring (
  input  logic       en,
  input  logic [3:0] band,
  input  real        vc,
  input  real        slope,
  input  real        t0,
  input  real        ring_k,
  input  real        f_force,     // Hz, 0 = off
  output logic       ck,
  output real        f_now        // Hz, the frequency of the present half period
);
  import rnm_pkg::*;
  real f085[16], kv[16], kv2[16];
  real vdd;
  initial begin
    vdd = param("vdd");
    for (int b = 0; b < 16; b++) begin
      f085[b] = param($sformatf("f085_%0d", b));
      kv[b]   = param($sformatf("kv_%0d", b));
      kv2[b]  = param($sformatf("kv2_%0d", b));
    end
    ck = 1'b0;
    f_now = 0.0;
  end

  function automatic real freq();
    real v, d, f;
    v = vc + slope * (($realtime / 1.0e9) - t0);
    if (v < 0.0) v = 0.0;
    if (v > vdd) v = vdd;
    d = v - 0.85;
    f = ring_k * (f085[band] + kv[band] * d + kv2[band] * d * d);
    if (f < 0.2 * f085[band]) f = 0.2 * f085[band];    // the quadratic is a fit of 0.45-1.25 V
    if (f_force > 0.0) f = f_force;
    return f;
  endfunction

  always begin
    if (!en) begin
      ck = 1'b0;
      f_now = 0.0;
      @(posedge en);
    end else begin
      f_now = freq();
      #(0.5e9 / f_now) ck = ~ck;
    end
  end
endmodule
