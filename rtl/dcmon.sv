// Duty-cycle monitor, reference domain: successive approximation of clk_out's duty against the
// taps of the analog cell dcmon (xschem/dcmon.sch). The cell averages clk_out into vd = D x vdd and
// compares it, at each falling edge of the reference, with the tap vt = (34 + sel) % of vdd; cmp
// holds (vd > vt) until the next falling edge. cmp is therefore synchronous to the reference: it
// changes only within 2 ns after a falling edge and is read here on rising edges, 14 ns later.
// Each bit takes three periods: the trial code goes out on a rising edge, the comparator decides on
// the third falling edge after it (the tap has settled for 2.5 periods, 80 ns: five of its time
// constants) and the result is read on the next rising edge, which also sends the next trial. Five
// bits: one conversion every 15 periods (480 ns), free-running while en is high.
//   duty  code c of the last conversion: D lies between 34 + c and 35 + c % (reported 34.5 + c %);
//         0 also stands for D below 35 %, 31 for D above 65 %
//   fault the last result lies outside 45-55 %: c <= 10 (D < 45 %) or c >= 21 (D >= 55 %)
module dcmon (
  input  logic       clk,            // reference
  input  logic       rst_n,
  input  logic       en,             // the oscillator runs: convert
  input  logic       cmp,            // the cell's comparator
  output logic [4:0] sel,            // tap code to the cell
  output logic [4:0] duty,           // last result
  output logic       valid,          // a conversion has ended since en rose
  output logic       fault,          // valid and outside 45-55 %
  output logic       done            // pulse: a conversion ended
);
  logic [2:0] bitn;                  // bit under trial, 4 .. 0
  logic [1:0] hold;                  // periods left before the decision is read
  logic [4:0] c;

  assign c = cmp ? sel : (sel & ~(5'd1 << bitn));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sel <= 5'd16; bitn <= 3'd4; hold <= 2'd2; duty <= '0; valid <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!en) begin
        sel <= 5'd16; bitn <= 3'd4; hold <= 2'd2; valid <= 1'b0;
      end else if (hold != 2'd0) begin
        hold <= hold - 2'd1;
      end else begin
        hold <= 2'd2;
        if (bitn == 3'd0) begin
          duty <= c; valid <= 1'b1; done <= 1'b1;
          sel <= 5'd16; bitn <= 3'd4;
        end else begin
          sel <= c | (5'd1 << (bitn - 3'd1));
          bitn <= bitn - 3'd1;
        end
      end
    end

  assign fault = valid && (duty <= 5'd10 || duty >= 5'd21);
endmodule
