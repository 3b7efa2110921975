// Lock and loss-of-lock detection, reference domain. Free-running windows of WIN_PERIODS
// reference periods, the first ACQ_PERIODS after `run` rises (the loop's acquisition from the
// parked vc takes about 1 us; a window spanning it would be lost, costing a whole window); a window is good when its ck16 count is within +-1 of
// N * WIN_PERIODS / 16 and no cycle slip was seen in it. A slip is up or dn high for a whole
// period: seen high at two reference falling edges in a row (the pulses of a locked loop end
// within a few ns of the rising edge). Two good windows in a row raise `locked`; while `armed`
// (seq: the loop is reported locked) a bad window or a slip raises lol, a one-cycle pulse that
// the registers keep as a sticky flag.
module lock_det #(
  parameter int WIN_PERIODS = 64,
  parameter int ACQ_PERIODS = 32
) (
  input  logic        clk,            // reference
  input  logic        rst_n,
  input  logic        run,            // loop closed (seq): windows run while high
  input  logic        armed,          // loss of lock reported while high
  input  logic [5:0]  n,
  input  logic [15:0] cnt16,
  input  logic        up_w,           // up high for a whole period (friar_ctrl's catcher)
  output logic        good,           // one-cycle pulse: a good window ended
  output logic        locked,         // two good windows in a row, no miss or slip since
  output logic        lol,            // one-cycle pulse: miss or slip while armed
  output logic        slip            // one-cycle pulse: a slip (informative)
);
  logic [6:0]  pcnt;
  logic        acq;                   // waiting ACQ_PERIODS before the first window
  logic [15:0] c0;
  logic        slipped;               // a slip in this window
  logic [1:0]  ngood;
  wire  [15:0] target = {6'd0, n, 4'd0} >> 2;          // N * 64 / 16 = 4 N
  wire  [15:0] cwin   = cnt16 - c0;
  wire         in_tol = (cwin + 16'd1 >= target) && (cwin <= target + 16'd1);
  wire         slip_now = up_w;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pcnt <= '0; c0 <= '0; slipped <= 1'b0; ngood <= '0; acq <= 1'b1;
      good <= 1'b0; locked <= 1'b0; lol <= 1'b0; slip <= 1'b0;
    end else begin
      good <= 1'b0; lol <= 1'b0; slip <= 1'b0;
      if (!run) begin
        pcnt <= '0; c0 <= cnt16; slipped <= 1'b0; ngood <= '0; locked <= 1'b0; acq <= 1'b1;
      end else if (acq) begin
        pcnt <= pcnt + 7'd1; c0 <= cnt16; slipped <= 1'b0;
        if (pcnt == 7'(ACQ_PERIODS - 1)) begin pcnt <= '0; acq <= 1'b0; end
      end else begin
        if (slip_now) begin
          slipped <= 1'b1; slip <= 1'b1;
          if (armed && locked) lol <= 1'b1;
          locked <= 1'b0; ngood <= '0;
        end
        pcnt <= pcnt + 7'd1;
        if (pcnt == 7'(WIN_PERIODS - 1)) begin
          // window end: cnt16 - c0 spans WIN_PERIODS periods
          pcnt <= '0; c0 <= cnt16; slipped <= 1'b0;
          if (in_tol && !slipped && !slip_now) begin
            good <= 1'b1;
            if (ngood != 2'd2) ngood <= ngood + 2'd1;
            if (ngood != 2'd0) locked <= 1'b1;
          end else begin
            ngood <= '0; locked <= 1'b0;
            if (armed && locked) lol <= 1'b1;
          end
        end
      end
    end
endmodule
