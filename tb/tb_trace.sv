// Trace of the loop every 8 reference periods (compiled in with +define+TB_TRACE), for debugging.
`timescale 1ns/1fs
module tb_trace;
  initial begin
    #(1000.0);
    forever begin
      #(256.0);
      $display("DBG t=%0.2f st=%0d band=%0d trim=%0d vc=%0.4f e=%0.3f pe_st=%0d bb=%0d up=%0d dn=%0d good=%0d lk=%0d",
        $realtime/1000.0, tb_loop.dut.u_seq.state, tb_loop.band, tb_loop.trim, tb_loop.vc_now(), tb_loop.e_ns,
        tb_loop.dut.u_pe.st, tb_loop.bb, tb_loop.dut.up_f, tb_loop.dut.dn_f, tb_loop.dut.u_ld.ngood, tb_loop.dut.u_ld.locked);
    end
  end
endmodule
