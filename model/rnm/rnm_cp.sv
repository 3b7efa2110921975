// Cp, the loop filter: the one node every current and charge share meets.
//   dvc/dt = (i_pump + i_set) / Cp between events (exact: the currents are piecewise constant)
//   Phi1 share from the sensing circuit: vc <- (Cp vc + Cx Vx) / (Cp + Cx)
// Readers evaluate vc now as vc + slope (t - t0) (function vc_at in each reader). vc stays within
// the rails (the pump loses its current there).
`timescale 1ns/1fs
module rnm_cp (
  input  real  i_pump,      // A, from rnm_pump
  input  real  i_set,       // A, from rnm_vcset
  input  logic share,       // toggles once per Phi1 (rnm_ssc)
  input  real  vx,          // V, Cx's voltage at that share
  input  real  cx,          // F
  output real  vc,          // V at t0
  output real  slope,       // V/s from t0
  output real  t0           // s
);
  import rnm_pkg::*;
  real  cp, vdd;
  logic share_seen;
  initial begin
    cp    = param("cp");
    vdd   = param("vdd");
    vc    = 0.0;            // Cp discharged at power-up
    slope = 0.0;
    t0    = 0.0;
    share_seen = 1'b0;
  end
  always @(i_pump or i_set or share) begin
    real t;
    t  = ($realtime / 1.0e9);
    vc = vc + slope * (t - t0);
    t0 = t;
    if (share != share_seen) begin
      share_seen = share;
      vc = (cp * vc + cx * vx) / (cp + cx);
    end
    if (vc < 0.0) vc = 0.0;
    if (vc > vdd) vc = vdd;
    slope = (i_pump + i_set) / cp;
    if ((vc <= 0.0 && slope < 0.0) || (vc >= vdd && slope > 0.0)) slope = 0.0;
  end
endmodule
