`timescale 1ns / 1ps

module logic_tb;
  real        inp = 0.9;
  real        inn = 0.9;
  logic       clk = 1'b0;
  logic       rst_n;
  logic [4:0] trim;
  logic [4:0] gtrim;
  wire [7:0]  data;
  wire        done;

  vetsar dut (.INP(inp), .INN(inn), .CLK(clk), .RST_N(rst_n), .TRIM(trim), .GTRIM(gtrim), .DATA(data), .DONE(done));

  // case bookkeeping
  string  case_name;
  bit     case_failed;
  int     failures = 0;
  int     cases = 0;
  string  failed [$];

  task automatic begin_case(input string name);
    case_name = name;
    case_failed = 1'b0;
    cases++;
  endtask

  task automatic check(input bit condition, input string why);
    if (!condition) begin
      $display("%s: %s", case_name, why);
      case_failed = 1'b1;
    end
  endtask

  task automatic end_case();
    if (case_failed) begin
      failures++;
      failed.push_back(case_name);
    end
  endtask

  // monitors
  int  late_old = 0;
  int  late_new = 0;
  real narrowest_done = 1e9;
  int  most_clocks = 0;
  real longest = 0.0;
  int  clkc_rises = 0;
  real clkc_last = -1.0;
  real data_changed = -1.0;
  real done_rose = -1.0;
  real done_fell = -1.0;

  always @(posedge dut.clkc) begin
    clkc_rises++;
    clkc_last = $realtime;
  end
  always @(data) data_changed = $realtime;
  always @(posedge done) done_rose = $realtime;
  always @(negedge done) done_fell = $realtime;

  int seed = 20240611;

  // ideal transfer of the trimmed converter
  // The trimmed Cs is not exactly 768 units, so its gain is kept here too: a random level a few
  // microvolts from a transition would otherwise read one code off.
  function automatic int ideal(input real vdiff);
    real lsb, residual, code;
    lsb = dut.vdd / 384.0;
    residual = dut.offset_lsb + dut.trim_step_lsb * (real'(trim) - 15.5);
    code = $floor((vdiff / lsb + residual) * dut.top_units() / 768.0) + 128.0;
    if (code < 0.0) return 0;
    if (code > 255.0) return 255;
    return int'(code);
  endfunction

  // a level at the centre of a code, so that rounding in the model cannot move it
  function automatic real centre(input int code);
    real residual;
    residual = dut.offset_lsb + dut.trim_step_lsb * (real'(trim) - 15.5);
    return ((real'(code) - 128.0 + 0.5) * 768.0 / dut.top_units() - residual) * dut.vdd / 384.0;
  endfunction

  task automatic drive(input real vdiff);
    inp = dut.vdd / 2.0 + vdiff / 2.0;
    inn = dut.vdd / 2.0 - vdiff / 2.0;
  endtask

  // one conversion: CLK high for 150 ns, the sample edge, 300 ns low, then CLK high again
  real fall_time;
  task automatic convert(input real vdiff, input bit judge);
    int expected;
    real waited;
    clk = 1'b1;
    drive(vdiff);
    #150;
    expected = ideal(vdiff);
    clk = 1'b0;
    fall_time = $realtime;
    waited = 0.0;
    while (!done && waited < 300.0) begin
      #0.1;
      waited += 0.1;
    end

    // let the edge monitors run before they are read
    #1;
    waited += 1.0;
    if (judge) begin
      check(done === 1'b1, "DONE did not rise within 300 ns of the sample edge");
      if (done === 1'b1 && done_rose - fall_time > longest)
        longest = done_rose - fall_time;
      check(data === 8'(expected), $sformatf("DATA %0d, ideal %0d (vdiff %.4f V)", data, expected, vdiff));
      if (done === 1'b1)
        check(done_rose - data_changed >= 0.5,
              $sformatf("DONE rose %.3f ns after DATA, less than 0.5 ns", done_rose - data_changed));
    end
    #(300.0 - waited);
    clk = 1'b1;
    #5;
    if (judge)
      check(done === 1'b0, "DONE still high 5 ns after CLK rose");
  endtask

  // sequencer state, set as power-up would leave it
  logic [7:0] state_sel, state_code;
  logic       state_phase, state_fin, state_rphase, state_armed;

  task set_state(input int state);
    state_sel = state[7:0];
    state_phase = state[8];
    state_fin = state[9];
    state_rphase = state[10];
    state_armed = state[11];
    state_code = $random(seed);
    force dut.sar.sel = state_sel;
    force dut.sar.code = state_code;
    force dut.sar.phase = state_phase;
    force dut.sar.fin = state_fin;
    force dut.sar.rphase = state_rphase;
    #0.01;
    release dut.sar.sel;
    release dut.sar.code;
    release dut.sar.phase;
    release dut.sar.fin;
    release dut.sar.rphase;

    // armed last: a forced flop ignores its reset, so the sequencer clear that armed low
    // asserts must come after the other flops are released, as it would hold them in hardware
    force dut.sar.armed = state_armed;
    #0.01;
    release dut.sar.armed;
  endtask

  function automatic real random_level();
    real unit;
    unit = real'($random(seed) & 32'h7fff_ffff) / 2147483647.0;
    // 0.65 V reaches past both ends of the 1.2 V range
    return (2.0 * unit - 1.0) * 0.65;
  endfunction

  initial begin
    int rises, old_word, new_word, trim_code, gtrim_code;
    real vdiff, old_level, new_level, end_time, offset, rise_time;
    string text;

    if (!$value$plusargs("vetsar_trim=%d", trim_code)) begin
      $display("FATAL: no +vetsar_trim");
      $finish;
    end
    if (!$value$plusargs("vetsar_gtrim=%d", gtrim_code)) begin
      $display("FATAL: no +vetsar_gtrim");
      $finish;
    end
    trim = 5'(trim_code);
    gtrim = 5'(gtrim_code);
    rst_n = 1'b0;
    #1;

    // release with CLK low after power-up
    begin_case("release_clk_low");
    #50 rst_n = 1'b1;
    #300;
    check(clkc_rises == 0, $sformatf("%0d comparator clocks after a release with CLK low", clkc_rises));
    check(done === 1'b0, "DONE rose after a release with CLK low");
    check(data === 8'h00, $sformatf("DATA %0d after reset", data));
    end_case();

    // random levels, and both ends and the middle
    for (int k = 0; k < 48; k++) begin
      vdiff = k == 0 ? 0.62 : k == 1 ? -0.62 : k == 2 ? centre(128) : k == 3 ? centre(127)
            : k == 4 ? centre(255) : k == 5 ? centre(0) : random_level();
      text = $sformatf("level_%02d", k);
      begin_case(text);
      convert(vdiff, 1'b1);
      end_case();
    end

    old_word = 8'h55;
    new_word = 8'haa;
    old_level = centre(old_word);
    new_level = centre(new_word);

    // abandoned by CLK rising 20 ns after the sample edge
    convert(old_level, 1'b0);
    begin_case("abandoned");
    drive(new_level);
    #145;
    clk = 1'b0;
    fall_time = $realtime;
    #20 clk = 1'b1;
    rises = clkc_rises;
    #100;
    check(clkc_rises == rises, "the comparator kept running after CLK rose");
    check(done_rose < fall_time, "DONE rose in an abandoned conversion");
    check(data === 8'(old_word), $sformatf("DATA %0d after an abandoned conversion, was %0d", data, old_word));
    end_case();
    begin_case("after_abandoned");
    convert(new_level, 1'b1);
    end_case();

    // reset in the middle of a conversion, released with CLK low
    convert(old_level, 1'b0);
    begin_case("reset_mid_conversion");
    drive(new_level);
    #145;
    clk = 1'b0;
    #20 rst_n = 1'b0;
    #10;
    check(data === 8'h00, $sformatf("DATA %0d in reset", data));
    check(done === 1'b0, "DONE high in reset");
    check(dut.clkc === 1'b0, "CLKC high in reset");
    rst_n = 1'b1;
    rises = clkc_rises;
    #300;
    check(clkc_rises == rises, $sformatf("%0d comparator clocks after the release with CLK low", clkc_rises - rises));
    check(done === 1'b0, "DONE rose after the release with CLK low");
    check(data === 8'h00, "DATA changed after the release with CLK low");
    end_case();
    begin_case("after_reset");
    clk = 1'b1;
    convert(new_level, 1'b1);
    end_case();

    // CLK rising near the end of a conversion, 0.1 ns steps across the last decisions
    convert(new_level, 1'b0);
    end_time = done_rose - fall_time;
    for (int step = -80; step <= 10; step++) begin
      offset = step / 10.0;
      text = $sformatf("late_rise_%+.1fns", offset);
      convert(old_level, 1'b0);
      begin_case(text);
      drive(new_level);
      #145;
      clk = 1'b0;
      fall_time = $realtime;
      #(end_time + offset);
      clk = 1'b1;
      rise_time = $realtime;
      #30;
      check(data === 8'(old_word) || data === 8'(new_word),
            $sformatf("DATA %0d, neither the old word %0d nor the new %0d", data, old_word, new_word));
      check(done === 1'b0, "DONE still high 30 ns after CLK rose");
      if (done_rose > fall_time) begin
        check(done_fell - done_rose >= 1.0, $sformatf("DONE pulse %.3f ns wide", done_fell - done_rose));
        if (done_fell - done_rose < narrowest_done)
          narrowest_done = done_fell - done_rose;
      end
      late_old += data === 8'(old_word);
      late_new += data === 8'(new_word);
      check(done_rose <= fall_time || data === 8'(new_word), "DONE rose with the old word");
      end_case();
    end

    // a start from every state of the sequencer's flops with CLK low
    for (int state = 0; state < 4096; state++) begin
      text = $sformatf("state_sel%02h_phase%0d_fin%0d_rphase%0d_armed%0d",
                       state[7:0], state[8], state[9], state[10], state[11]);
      begin_case(text);
      clk = 1'b0;
      #300;
      rises = clkc_rises;
      set_state(state);
      #400;
      if (clkc_rises - rises > most_clocks)
        most_clocks = clkc_rises - rises;
      check(clkc_rises - rises <= 8, $sformatf("%0d comparator clocks with CLK low", clkc_rises - rises));
      check(dut.clkc === 1'b0 && clkc_last < $realtime - 200.0, "the comparator still runs 400 ns after power-up");
      convert(random_level(), 1'b1);
      end_case();
    end

    $display("cases = %0d", cases);
    $display("longest_conversion_ns = %.2f", longest);
    $display("late_rise_old_words = %0d", late_old);
    $display("late_rise_new_words = %0d", late_new);
    $display("narrowest_done_ns = %.3f", narrowest_done);
    $display("most_power_up_clocks = %0d", most_clocks);
    foreach (failed[k])
      $display("failed %s", failed[k]);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
