// Free-running count of ck16 (oscillator / 16) in Gray code, so that the reference domain can
// sample it through a two-flop synchroniser and read the count or its neighbour, never a mix.
// 16 bits: the longest window (fmon, W = 2048 periods at 1 GHz) holds 4096 counts.
module ck16cnt (
  input  logic        ck16,
  input  logic        rst_n,      // synchronised to ck16
  output logic [15:0] gray
);
  logic [15:0] bin;
  always_ff @(posedge ck16 or negedge rst_n)
    if (!rst_n) begin
      bin  <= '0;
      gray <= '0;
    end else begin
      bin  <= bin + 16'd1;
      gray <= (bin + 16'd1) ^ ((bin + 16'd1) >> 1);
    end
endmodule
