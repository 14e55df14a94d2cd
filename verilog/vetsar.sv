`timescale 1ns / 1ps

module vetsar #(
  parameter string PARAMETERS = "vetsar_model.par"
) (
  input  real        INP,
  input  real        INN,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [4:0] TRIM,
  input  logic [4:0] GTRIM,
  output logic [7:0] DATA,
  output logic       DONE
);

  real vdd;
  real cs_units;
  real weight [8];
  real group [5];
  real offset_lsb;
  real trim_step_lsb;
  real decision_ns;
  real regeneration_ns;
  real ready_ns;
  real reset_ns;
  real dac_settle_ns;
  real dac_ready_ns;

  logic       ready_n = 1'b1;
  logic       outp = 1'b0;
  logic       outn = 1'b0;
  logic       settle_start;
  logic       settle_end = 1'b0;
  logic [7:0] dacp;
  logic [7:0] dacn;
  logic [7:0] dacp_settled = 8'b1000_0000;
  logic [7:0] dacn_settled = 8'b0111_1111;
  logic       clkc;
  logic       sample;
  logic       sample_b;

  vetsar_sar sar (
    .clk(CLK), .rst_n(RST_N), .ready_n(ready_n), .outp(outp),
    .settle_start(settle_start), .settle_end(settle_end),
    .dacp(dacp), .dacn(dacn), .clkc(clkc), .sample(sample), .sample_b(sample_b),
    .data(DATA), .done(DONE)
  );

  // kit cell delays
  // The cells that the rtl instantiates have no delay in the kit's models, and DONE's lag behind
  // DATA and the late-CLK protection rest on them, so an SDF of those cells can be given.
  initial begin : delays
    string path;
    if ($value$plusargs("vetsar_sdf=%s", path))
      $sdf_annotate(path, sar);
  end

  // parameters, one "name value" pair a line
  // Every name must be given once, so that a file written for another model fails here.
  localparam int COUNT = 23;
  string names [COUNT] = '{"vdd", "cs_units", "weight0", "weight1", "weight2", "weight3",
                           "weight4", "weight5", "weight6", "weight7", "offset_lsb",
                           "trim_step_lsb", "decision_ns", "regeneration_ns", "ready_ns",
                           "reset_ns", "dac_settle_ns", "dac_ready_ns", "group0", "group1",
                           "group2", "group3", "group4"};
  real values [COUNT];

  initial begin : load
    string path;
    string name;
    real value;
    int file;
    int index;
    logic [COUNT-1:0] seen;
    seen = '0;
    if (!$value$plusargs("vetsar_parameters=%s", path))
      path = PARAMETERS;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "vetsar: cannot open %s", path);
    while ($fscanf(file, "%s %f", name, value) == 2) begin
      index = -1;
      for (int k = 0; k < COUNT; k++)
        if (names[k] == name)
          index = k;
      if (index < 0)
        $fatal(1, "vetsar: unknown parameter %s in %s", name, path);
      if (seen[index])
        $fatal(1, "vetsar: %s given twice in %s", name, path);
      seen[index] = 1'b1;
      values[index] = value;
    end
    if (!$feof(file))
      $fatal(1, "vetsar: unreadable line after %s in %s", name, path);
    $fclose(file);
    if (!(&seen))
      $fatal(1, "vetsar: %s lacks some of the %0d parameters", path, COUNT);
    vdd = values[0];
    cs_units = values[1];
    for (int k = 0; k < 8; k++)
      weight[k] = values[2 + k];
    offset_lsb = values[10];
    trim_step_lsb = values[11];
    decision_ns = values[12];
    regeneration_ns = values[13];
    ready_ns = values[14];
    reset_ns = values[15];
    dac_settle_ns = values[16];
    dac_ready_ns = values[17];
    for (int k = 0; k < 5; k++)
      group[k] = values[18 + k];
  end

  // top-plate capacitance in units: every group out in cs_units, and the groups GTRIM switches in
  function automatic real top_units();
    real units;
    units = cs_units;
    for (int k = 0; k < 5; k++)
      units += real'(GTRIM[k]) * group[k];
    return units;
  endfunction

  // sampling switch, opened by SAMPLE
  // The top plates hold the input and the DAC code of the moment the switch opens.
  real        held_p = 0.0;
  real        held_n = 0.0;
  logic [7:0] held_dacp = 8'b1000_0000;
  logic [7:0] held_dacn = 8'b0111_1111;

  always @(negedge sample) begin
    held_p = INP;
    held_n = INN;
    held_dacp = dacp_settled;
    held_dacn = dacn_settled;
  end

  // dac: the drivers invert, so a bit set pulls its top plate down by the bit's share of Cs
  always @(dacp) dacp_settled <= #(dac_settle_ns) dacp;
  always @(dacn) dacn_settled <= #(dac_settle_ns) dacn;

  function automatic real top_difference();
    real shift;
    shift = 0.0;
    for (int k = 0; k < 8; k++)
      shift += weight[k] * ((real'(dacp_settled[k]) - real'(held_dacp[k]))
                          - (real'(dacn_settled[k]) - real'(held_dacn[k])));
    if (sample)
      return INP - INN;
    return held_p - held_n - shift * vdd / top_units();
  endfunction

  // comparator
  // The decision is taken from the top plates as CLKC rises. It takes longer as the overdrive
  // falls below half an LSB, as a regenerative latch does.
  int  cycle = 0;
  real overdrive_lsb;

  function automatic real decision_delay(real lsb);
    real size;
    size = lsb < 0.0 ? -lsb : lsb;
    if (size < 1e-6)
      size = 1e-6;
    if (size >= 0.5)
      return decision_ns;
    return decision_ns + regeneration_ns * $ln(0.5 / size);
  endfunction

  task automatic decide(input int id, input logic decision, input real delay);
    #(delay);
    if (id == cycle) begin
      outp = decision;
      outn = !decision;
      #(ready_ns);
      if (id == cycle)
        ready_n = 1'b0;
    end
  endtask

  task automatic release_latch(input int id);
    #(reset_ns);
    if (id == cycle) begin
      outp = 1'b0;
      outn = 1'b0;
      ready_n = 1'b1;
    end
  endtask

  always @(posedge clkc) begin
    cycle++;
    overdrive_lsb = top_difference() * 384.0 / vdd + offset_lsb + trim_step_lsb * (real'(TRIM) - 15.5);
    fork
      decide(cycle, overdrive_lsb >= 0.0, decision_delay(overdrive_lsb));
    join_none
  end

  // comparator reset
  always @(negedge clkc) begin
    cycle++;
    fork
      release_latch(cycle);
    join_none
  end

  // dac-ready delay
  always @(settle_start) settle_end <= #(dac_ready_ns) settle_start;

endmodule
