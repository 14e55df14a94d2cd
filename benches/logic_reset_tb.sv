`timescale 1ns / 1ps

module logic_reset_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ready_n = 1'b1;
  logic outp = 1'b0;
  wire  settle_start;
  wire  settle_end;
  wire [7:0] dacp, dacn, data;
  wire  clkc, sample, sample_b, done;
  integer unknown = 0;

  // the dac-ready delay follows the phase register
  assign #3 settle_end = settle_start;

  vetsar_sar dut (
    .clk(clk), .rst_n(rst_n), .ready_n(ready_n), .outp(outp),
    .settle_start(settle_start), .settle_end(settle_end),
    .dacp(dacp), .dacn(dacn), .clkc(clkc), .sample(sample), .sample_b(sample_b),
    .data(data), .done(done)
  );

  task automatic read_outputs(input string when);
    logic [28:0] outputs;
    string names [29];
    outputs = {settle_start, dacp, dacn, clkc, sample, sample_b, data, done};
    names[0] = "done";
    for (int k = 0; k < 8; k++) begin
      names[1 + k] = $sformatf("data[%0d]", k);
      names[11 + k] = $sformatf("dacn[%0d]", k);
      names[19 + k] = $sformatf("dacp[%0d]", k);
    end
    names[9] = "sample_b";
    names[10] = "sample";
    names[27] = "clkc";
    names[28] = "settle_start";
    for (int k = 0; k < 29; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        $display("unknown %s (%b) %s", names[k], outputs[k], when);
        unknown++;
      end
    $display("read %s: dacp=%b data=%b done=%b clkc=%b sample=%b settle_start=%b",
             when, dacp, data, done, clkc, sample, settle_start);
  endtask

  // every flop powers up unknown in the kit's models; reset alone must clear them
  initial begin
    #20 read_outputs("in reset, CLK low");
    clk = 1'b1;
    #20 read_outputs("in reset, CLK high");
    clk = 1'b0;
    #20 read_outputs("in reset, CLK low again");
    rst_n = 1'b1;
    #50 read_outputs("after release with CLK low");
    rst_n = 1'b0;
    clk = 1'b1;
    #20 rst_n = 1'b1;
    #50 read_outputs("after release with CLK high");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
