`timescale 1ns / 1ps

// two conversions through the behavioural model at GTRIM = 16 or +gtrim, printed as codes
module model_tb;
  real inp = 0.9;
  real inn = 0.9;
  logic clk = 1'b0;
  logic rst_n;
  wire [7:0] data;
  wire done;
  logic [4:0] gtrim = 5'd16;

  vetsar dut (.INP(inp), .INN(inn), .CLK(clk), .RST_N(rst_n), .TRIM(5'd14), .GTRIM(gtrim), .DATA(data), .DONE(done));

  initial begin
    int code;
    if ($value$plusargs("gtrim=%d", code))
      gtrim = 5'(code);
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    clk = 1'b1;
    inp = 1.0;
    inn = 0.8;
    #150 clk = 1'b0;
    #200 $display("code %0d done %b", data, done);
    clk = 1'b1;
    inp = 0.8;
    inn = 1.0;
    #150 clk = 1'b0;
    #200 $display("code %0d done %b", data, done);
    $finish;
  end
endmodule
