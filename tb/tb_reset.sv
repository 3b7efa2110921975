// friar-clock logic: reset test (Icarus, iverilog -g2012). Four-state: every output of friar_ctrl
// must be 0 or 1 (never x or z) while rst_n is low and after it rises, with the clocks running,
// with ck16 stopped (ring off), and with the reference absent. Prints `CHECK reset <name> PASS|FAIL`
// lines and `CASE reset END checks=N failed=M`.
`timescale 1ns/1ps
module tb_reset;
  logic rst_n = 1'bx, refc = 1'b0, ck16 = 1'b0, pclk = 1'b0;
  logic bb = 1'b0, up = 1'b0, dn = 1'b0, vc_hi = 1'b0, vc_lo = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  wire  [31:0] prdata;
  wire  pready, pslverr, en, dsm, r1, r0, cp_en, pfd_rst, vc_set, lock;
  wire  [3:0] band;
  wire  [9:0] trim;
  wire  [4:0] dc_sel;
  bit   ref_on = 1'b0, ck16_on = 1'b0;
  int   n_checks = 0, n_failed = 0;

  friar_ctrl dut (.rst_n(rst_n), .ref_clk(refc), .ck16(ck16), .bb(bb), .up(up), .dn(dn),
    .vc_hi(vc_hi), .vc_lo(vc_lo), .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .en(en),
    .band(band), .trim(trim), .dsm(dsm), .r1(r1), .r0(r0), .cp_en(cp_en), .pfd_rst(pfd_rst),
    .vc_set(vc_set), .lock(lock), .dc_cmp(1'b0), .dc_sel(dc_sel));

  always #16 if (ref_on) refc = ~refc;
  always #8  if (ck16_on) ck16 = ~ck16;
  always #10 pclk = ~pclk;

  wire [63:0] outs = {prdata, pready, pslverr, en, band, trim, dsm, r1, r0, cp_en, pfd_rst,
                      vc_set, lock, dc_sel, 1'd0};

  task automatic check_known(string name);
    bit ok;
    ok = !$isunknown(outs);
    n_checks++;
    if (!ok) n_failed++;
    $display("CHECK reset %s %s outputs %b", name, ok ? "PASS" : "FAIL", outs);
  endtask

  task automatic apb_read(input logic [7:0] a);
    @(negedge pclk); psel = 1'b1; pwrite = 1'b0; paddr = a; penable = 1'b0;
    @(negedge pclk); penable = 1'b1;
    @(posedge pclk); #1;
    check_known($sformatf("apb_read_%02x", a));
    @(negedge pclk); psel = 1'b0; penable = 1'b0;
  endtask

  initial begin
    #1 rst_n = 1'b0;                  // power-on: the reset driver comes up low
    #4;
    check_known("in_reset_no_clocks");
    ref_on = 1'b1; ck16_on = 1'b1;
    #200;
    check_known("in_reset_clocks_running");
    check_expected("in_reset_parked", en == 1'b0 && vc_set && pfd_rst && !cp_en && !lock);
    rst_n = 1'b1;
    #500;
    check_known("after_reset");
    check_expected("after_reset_parked", en == 1'b0 && vc_set && pfd_rst && !cp_en && !lock &&
                   band == 4'd8 && trim == 10'd512 && {r1, r0} == 2'b10);
    for (int a = 0; a <= 8'h2C; a += 4) apb_read(8'(a));
    // ring off: ck16 stopped, reference absent, a second reset
    ck16_on = 1'b0; ref_on = 1'b0;
    rst_n = 1'b0;
    #100;
    check_known("reset_no_ref_no_ck16");
    rst_n = 1'b1;
    #300;
    check_known("after_reset_no_ref_no_ck16");
    $display("CASE reset END checks=%0d failed=%0d", n_checks, n_failed);
    $finish;
  end

  task automatic check_expected(string name, bit ok);
    n_checks++;
    if (!ok) n_failed++;
    $display("CHECK reset %s %s", name, ok ? "PASS" : "FAIL");
  endtask
endmodule
