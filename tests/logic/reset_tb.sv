`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ready_n = 1'b1;
  logic outp = 1'b0;
  wire [7:0] dacp;
  wire [7:0] dacn;
  wire [7:0] data;
  wire clkc, sample, sample_b, done;

  vetsar_sar dut (
    .clk(clk), .rst_n(rst_n), .ready_n(ready_n), .outp(outp),
    .dacp(dacp), .dacn(dacn), .clkc(clkc), .sample(sample), .sample_b(sample_b),
    .data(data), .done(done)
  );

  wire [28:0] outputs = {dacp, dacn, clkc, sample, sample_b, data, done};
  logic [28:0] unknown = '0;

  task automatic look;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[i] = 1'b1;
  endtask

  initial begin
    // reset with the clock low, then high
    #50 look();
    clk = 1'b1;
    #50 look();

    // released while tracking
    rst_n = 1'b1;
    #50 look();

    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != 0)
      $display("unknown bits (dacp, dacn, clkc, sample, sample_b, data, done) = %b", unknown);
    $finish;
  end

endmodule
