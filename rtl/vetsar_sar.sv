module vetsar_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready_n,
  input  logic       outp,
  output logic       settle_start,
  input  logic       settle_end,
  output logic [7:0] dacp,
  output logic [7:0] dacn,
  output logic       clkc,
  output logic       sample,
  output logic       sample_b,
  output logic [7:0] data,
  output logic       done
);

  logic       conv_rst_n;
  logic       ready_delayed;
  logic       cap_clk;
  logic       data_clk;
  logic [7:0] sel;
  logic [7:0] code;
  logic       phase;
  logic       rphase;
  logic       fin;
  logic       phase_d;
  logic       phase_settled;
  logic       comparator_reset;
  logic       clkc_gated;
  logic       done_early;
  logic       done_late;
  logic       clk_b;

  // conversion clear, held while tracking and in reset
  assign conv_rst_n = rst_n & ~clk;

  // capture clock
  // READY_N falls as soon as a latch output passes a gate threshold, so the capture
  // edge is held back by one delay cell until OUTP has passed its buffer and the muxes.
  sky130_fd_sc_hd__dlygate4sd3_1 capture_delay (.A(ready_n), .X(ready_delayed));
  sky130_fd_sc_hd__clkinv_4 capture_driver (.A(ready_delayed), .Y(cap_clk));

  // successive approximation register
  always_ff @(posedge cap_clk or negedge conv_rst_n) begin
    if (!conv_rst_n) begin
      sel   <= 8'b1000_0000;
      code  <= 8'b1000_0000;
      phase <= 1'b0;
      fin   <= 1'b0;
    end else begin
      code[7] <= sel[7] ? outp : code[7];
      for (int k = 0; k < 7; k++)
        code[k] <= sel[k] ? outp : (code[k] | sel[k + 1]);
      sel   <= sel >> 1;
      phase <= ~phase;
      fin   <= fin | sel[0];
    end
  end

  // result clock: the capture clock passed for the eighth capture only, so the eight result
  // flops clock once a conversion instead of at every decision. The kit's clock gate latches GATE
  // while CLK is low, and sel[0] changes only just after a rising edge, so data_clk cannot glitch.
  sky130_fd_sc_hd__dlclkp_1 data_clock_gate (.CLK(cap_clk), .GATE(sel[0]), .GCLK(data_clk));

  // result, cleared by reset only so that an abandoned conversion keeps it
  always_ff @(posedge data_clk or negedge rst_n) begin
    if (!rst_n)
      data <= 8'h00;
    else
      data <= {code[7:1], outp};
  end

  // comparator reset seen
  always_ff @(posedge ready_n or negedge conv_rst_n) begin
    if (!conv_rst_n)
      rphase <= 1'b0;
    else
      rphase <= ~rphase;
  end

  // dac-ready delay: phase leaves the logic, runs through the analog DAC-ready delay (a replica
  // of the driver and precharge devices, vetsar_dacready) and returns as phase_d
  assign settle_start = phase;
  assign phase_d = settle_end;

  // comparator clock
  // These gates are placed by hand because each input change then moves one gate output
  // monotonically, and a gate structure chosen by synthesis could glitch CLKC when phase toggles.
  sky130_fd_sc_hd__xnor2_1 settle_compare (.A(phase), .B(phase_d), .Y(phase_settled));
  sky130_fd_sc_hd__xnor2_1 reset_compare (.A(rphase), .B(phase), .Y(comparator_reset));
  sky130_fd_sc_hd__and4b_1 clkc_gate (
    .A_N(fin), .B(conv_rst_n), .C(phase_settled), .D(comparator_reset), .X(clkc_gated)
  );
  sky130_fd_sc_hd__buf_4 clkc_driver (.A(clkc_gated), .X(clkc));

  // dac control, back to the tracking code after the last decision
  assign dacp = fin ? 8'b1000_0000 : code;
  assign dacn = ~dacp;

  // done, at least 0.5 ns after data. fin and the result flops switch on the same capture, the
  // result flops a clock gate later, so two cells left only 0.53 ns at ff_1v98_85C; three are
  // taken for margin over mismatch and the crossings.
  sky130_fd_sc_hd__dlygate4sd3_1 done_delay_first (.A(fin), .X(done_early));
  sky130_fd_sc_hd__dlygate4sd3_1 done_delay_second (.A(done_early), .X(done_late));
  sky130_fd_sc_hd__dlygate4sd3_1 done_delay_third (.A(done_late), .X(done));

  // switch control
  assign clk_b = ~clk;
  sky130_fd_sc_hd__buf_2 sample_driver (.A(clk), .X(sample));
  sky130_fd_sc_hd__buf_2 sample_b_driver (.A(clk_b), .X(sample_b));

endmodule
