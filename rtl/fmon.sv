// Frequency monitor, reference domain: the ck16 count over W reference periods (16 <= W <= 2048).
// f_out = count * 16 * fref / W; one count is 1 / (N * W / 16) of f, 0.033 % at 750 MHz, W = 2048.
// A start runs one window; `cont` runs windows back to back. The count holds until the next end.
module fmon (
  input  logic        clk,            // reference
  input  logic        rst_n,
  input  logic        en,             // ring running (seq)
  input  logic        start,          // one-cycle pulse
  input  logic        cont,
  input  logic [11:0] w,              // window in reference periods (checked legal by regs)
  input  logic [15:0] cnt16,
  output logic [15:0] count,
  output logic        busy,
  output logic        done            // one-cycle pulse: count is new
);
  logic [11:0] pcnt;
  logic [15:0] c0;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pcnt <= '0; c0 <= '0; count <= '0; busy <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!en) begin
        busy <= 1'b0; pcnt <= '0;
      end else if (start || (cont && !busy)) begin
        busy <= 1'b1; pcnt <= 12'd1; c0 <= cnt16;
      end else if (busy) begin
        pcnt <= pcnt + 12'd1;
        if (pcnt == w) begin
          // W edges after c0 was taken
          count <= cnt16 - c0; done <= 1'b1;
          if (cont) begin pcnt <= 12'd1; c0 <= cnt16; end
          else busy <= 1'b0;
        end
      end
    end
endmodule
