// a stand-in for the synthesised logic whose done flop has no reset, for the reset test
module vetsar_sar(clk, rst_n, ready_n, outp, settle_start, settle_end, dacp, dacn, clkc, sample, sample_b, data, done);
  input clk, rst_n, ready_n, outp, settle_end;
  output settle_start, clkc, sample, sample_b, done;
  output [7:0] dacp, dacn, data;
  assign settle_start = 1'b0;
  assign clkc = 1'b0;
  assign sample = clk;
  assign sample_b = ~clk;
  assign dacp = 8'h80;
  assign dacn = 8'h7f;
  assign data = 8'h00;
  sky130_fd_sc_hd__dfxtp_1 done_flop (.CLK(ready_n), .D(outp), .Q(done));
endmodule
