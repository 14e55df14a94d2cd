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

  logic       armed;
  logic       clk_late;
  logic       conv_clear_n;
  logic       conv_rst_n;
  logic       load_enable;
  logic       ready_delayed;
  logic       cap_clk;
  logic       data_clk;
  logic [7:0] sel;
  logic [7:0] code;
  logic [7:0] code_next;
  logic [6:0] code_hold_n;
  logic [6:0] code_take_n;
  logic       phase;
  logic       rphase;
  logic       fin;
  logic       phase_d;
  logic       phase_settled;
  logic       comparator_reset;
  logic       clkc_gated;
  logic       done_flag;
  logic       done_clear_n;
  logic       done_early;
  logic       done_late;
  logic       done_hold;
  logic       clk_b;

  // armed by the first sample edge after reset
  // A release of RST_N with CLK low must start nothing, so the sequencer stays cleared until CLK
  // has fallen once. armed and clk_late both rise at that edge, so conv_rst_n rises monotonically.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      armed <= 1'b0;
    else
      armed <= 1'b1;
  end

  // conversion clear, held while tracking and in reset
  // CLK reaches the sequencer one delay cell late, so that a CLK rise during the eighth capture
  // leaves the code register and OUTP standing until the result clock has loaded them. The
  // decision to load is taken earlier, at the result clock gate, from the undelayed CLK.
  // Every delay cell is a clkdlybuf4s50_2, which matches dlygate4sd3_1 at tt and ff. The ss model
  // of the kit's pfet_01v8_hvt at W=0.42, L=0.5, two of each dlygate4sd3_1, leaks 38 nA at -20 C.
  sky130_fd_sc_hd__clkdlybuf4s50_2 clear_delay (.A(clk), .X(clk_late));
  assign conv_clear_n = rst_n & armed & ~clk_late;

  // The clear reaches 19 flop resets and the CLKC gate, about 60 fF with routing, beyond what the
  // smallest gate synthesis picks can drive within the slow library's transition limit.
  sky130_fd_sc_hd__buf_4 clear_driver (.A(conv_clear_n), .X(conv_rst_n));

  // capture clock
  // READY_N falls as soon as a latch output passes a gate threshold, so the capture
  // edge is held back by one delay cell until OUTP has passed its buffer and the muxes.
  sky130_fd_sc_hd__clkdlybuf4s50_2 capture_delay (.A(ready_n), .X(ready_delayed));
  sky130_fd_sc_hd__clkinv_4 capture_driver (.A(ready_delayed), .Y(cap_clk));

  // next code: the bit under trial takes OUTP, the bit below it is set for the next trial
  // These gates are placed by hand because OUTP must reach every code flop through one gate, for
  // the setup margin, and its load must stay what the OUTN dummy and the offset bench copy.
  // Synthesis otherwise buffers OUTP through one inverter into all eight bits.
  sky130_fd_sc_hd__mux2_1 code_next_msb (.A0(code[7]), .A1(outp), .S(sel[7]), .X(code_next[7]));
  for (genvar k = 0; k < 7; k++) begin : code_bit
    sky130_fd_sc_hd__nor2_1 hold (.A(code[k]), .B(sel[k + 1]), .Y(code_hold_n[k]));
    sky130_fd_sc_hd__nand2_1 take (.A(outp), .B(sel[k]), .Y(code_take_n[k]));
    sky130_fd_sc_hd__o21ai_0 next (.A1(sel[k]), .A2(code_hold_n[k]), .B1(code_take_n[k]), .Y(code_next[k]));
  end

  // successive approximation register
  // fin is set once the select register holds nothing above bit 0, so an empty or many-hot
  // register left by power-up ends its run within eight captures as well.
  always_ff @(posedge cap_clk or negedge conv_rst_n) begin
    if (!conv_rst_n) begin
      sel   <= 8'b1000_0000;
      code  <= 8'b1000_0000;
      phase <= 1'b0;
      fin   <= 1'b0;
    end else begin
      code  <= code_next;
      sel   <= sel >> 1;
      phase <= ~phase;
      fin   <= fin | ~|sel[7:1];
    end
  end

  // result clock: the capture clock passed for the eighth capture only, so the eight result
  // flops clock once a conversion instead of at every decision. The kit's clock gate latches GATE
  // while cap_clk is low and holds it while cap_clk is high, so a CLK rise that closes the gate
  // during the eighth capture either stops the whole pulse or lets the whole pulse through.
  assign load_enable = sel[0] & ~clk;
  sky130_fd_sc_hd__dlclkp_1 data_clock_gate (.CLK(cap_clk), .GATE(load_enable), .GCLK(data_clk));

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

  // done, loaded with the result
  always_ff @(posedge data_clk or negedge done_clear_n) begin
    if (!done_clear_n)
      done_flag <= 1'b0;
    else
      done_flag <= 1'b1;
  end

  // DONE follows the result flops by three delay cells (at least 0.5 ns at every corner)
  sky130_fd_sc_hd__clkdlybuf4s50_2 done_delay_first (.A(done_flag), .X(done_early));
  sky130_fd_sc_hd__clkdlybuf4s50_2 done_delay_second (.A(done_early), .X(done_late));
  sky130_fd_sc_hd__clkdlybuf4s50_2 done_delay_third (.A(done_late), .X(done));

  // done clear, from CLK high once DONE has been out for a delay cell
  // A CLK rise just after the result clock would otherwise cut DONE to a runt, so the clear
  // waits for done_hold. DONE is then high for four delay cells and the clear at least.
  sky130_fd_sc_hd__clkdlybuf4s50_2 done_delay_hold (.A(done), .X(done_hold));
  assign done_clear_n = rst_n & ~(clk & done_hold);

  // switch control
  assign clk_b = ~clk;
  sky130_fd_sc_hd__buf_2 sample_driver (.A(clk), .X(sample));
  sky130_fd_sc_hd__buf_2 sample_b_driver (.A(clk_b), .X(sample_b));

endmodule
