// Reference watchdog, in the ck16 domain (R8): the ring keeps running while vc is parked, so this
// domain stays alive when the reference stops. The reference domain flips ref_tog[0] on every
// rising and ref_tog[1] on every falling reference edge (a change every 16 ns, so that even the
// fastest ring, ck16 near 10 ns at ff, sees one within four periods); here both are synchronised
// and any change is one reference edge seen.
// LOST_PERIODS ck16 periods with no edge raise ref_lost, which holds the PFD in reset, stops the
// pump and parks vc (friar_ctrl ORs it into pfd_rst, cp_en, vc_set). ref_lost falls again after
// BACK_EDGES reference edges in a row with no gap, long enough for the reference domain to see
// it (through its own synchroniser) and relock from band search.
module refmon #(
  parameter int LOST_PERIODS = 4,   // architecture.md: four ck16 periods (64-85 ns at 750-1000 MHz)
  parameter int BACK_EDGES   = 16   // 16 reference edges (8 periods, 256 ns) before the reference counts as back
) (
  input  logic ck16,
  input  logic rst_n,               // synchronised to ck16
  input  logic [1:0] ref_tog,       // [0] toggles on rising, [1] on falling reference edges
  output logic ref_lost
);
  logic [1:0] s1, s2, s3;
  logic [2:0] idle;                 // ck16 periods since the last reference edge
  logic [3:0] back;                 // reference edges seen since the reference returned
  wire  edge_seen = |(s3 ^ s2);

  always_ff @(posedge ck16 or negedge rst_n)
    if (!rst_n) begin
      {s3, s2, s1} <= 6'b000000;
      idle         <= '0;
      back         <= '0;
      ref_lost     <= 1'b0;
    end else begin
      {s3, s2, s1} <= {s2, s1, ref_tog};
      if (edge_seen) idle <= '0;
      else if (idle != 3'(LOST_PERIODS)) idle <= idle + 3'd1;
      if (!ref_lost) begin
        back <= '0;
        if (!edge_seen && idle == 3'(LOST_PERIODS - 1)) begin
          ref_lost     <= 1'b1;
        end
      end else if (!edge_seen && idle == 3'(LOST_PERIODS - 1)) begin
        back <= '0;                 // another gap: start counting again
      end else if (edge_seen) begin
        if (back == 4'(BACK_EDGES - 1)) ref_lost <= 1'b0;
        else back <= back + 4'd1;
      end
    end
endmodule
