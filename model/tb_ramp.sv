// Ramp runner of the PIERT logic on the real-number model, one plan line a ramp.
`timescale 1ns / 1ps

module tb_ramp;

  localparam real HALF = 1.0e3 / 2.4;    // ns, half a cycle of 1.2 MHz
  localparam real SETTLE = 1.0;          // ns after the sampling instant before vtest moves
  localparam int SHORT_SAMPLES = 32;
  localparam int FULL_SAMPLES = 1035;
  localparam int STEPS_PER_LSB = 4;
  localparam int SPARE_CONVERSIONS = 3;  // allowed past the last sample before a ramp counts as hung

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test = 1'b1;
  logic [4:0] trim = 5'b10000;
  logic [5:0] gtrim = 6'd32;
  logic       ramp_start = 1'b0;
  logic       ramp_full = 1'b0;
  logic       cmp;
  logic       sample, convert, cmp_clk, done;
  logic [7:0] dac, data;
  logic [4:0] tdrv;
  logic       flag_ifo, flag_transition, flag_inl, flag_dnl, test_done;
  logic [5:0] first_position, last_position;
  logic [4:0] gain_up, gain_down;
  real        vin = 0.0;
  real        vtest = 0.0;

  piert_logic dut (.*);

  piert_analog_model analog (
      .vin,
      .vtest,
      .test,
      .sample,
      .convert,
      .dac,
      .cmp_clk,
      .tdrv,
      .gain_up,
      .gain_down,
      .cmp
  );

  always #(HALF) clk = ~clk;

  int completions = 0;
  always @(posedge test_done) completions++;

  // The ramp's volts follow the bench's nominal VREF, not the model's own reference.
  function automatic real level(int index, real start, real stagger);
    return (start + (index + stagger) / STEPS_PER_LSB) * analog.vref / 256.0;
  endfunction

  // PLAN
  // A line holds the trim code, the ramp kind, the stagger, the gain code and
  // the ramp's start in LSB.
  int    plan_codes[$];
  bit    plan_full[$];
  real   plan_staggers[$];
  int    plan_gains[$];
  real   plan_starts[$];

  task automatic read_plan(string path);
    int file, count, code, gain;
    string line, kind, extra;
    real stagger, start;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tb_ramp: cannot open plan %s", path);
    while ($fgets(line, file) > 0) begin
      kind = "";
      extra = "";
      count = $sscanf(line, "%d %s %f %d %f %s", code, kind, stagger, gain, start, extra);
      if (count != 5) $fatal(1, "tb_ramp: garbled plan line: %s", line);
      if (code < 0 || code > 31) $fatal(1, "tb_ramp: trim code %0d outside 0 to 31", code);
      if (kind != "short" && kind != "full") $fatal(1, "tb_ramp: ramp kind %s is neither short nor full", kind);
      if (!(stagger >= 0.0 && stagger < 1.0)) $fatal(1, "tb_ramp: stagger %g outside 0 to 1", stagger);
      if (gain < 0 || gain > 63) $fatal(1, "tb_ramp: gain code %0d outside 0 to 63", gain);
      if (!(start >= -16.0 && start <= 256.0)) $fatal(1, "tb_ramp: start %g LSB outside -16 to 256", start);
      plan_codes.push_back(code);
      plan_full.push_back(kind == "full");
      plan_staggers.push_back(stagger);
      plan_gains.push_back(gain);
      plan_starts.push_back(start);
    end
    $fclose(file);
    if (plan_codes.size() == 0) $fatal(1, "tb_ramp: plan %s holds no ramp", path);
  endtask

  // RAMPS
  // vtest takes the first level while the conversion before is tracking and
  // ramp_start rises with it, so the first counted conversion samples level 0.
  // The logic takes the gain code as tracking starts, so it is set before
  // that conversion's tracking.
  task automatic run_ramp(int index);
    int samples, finished, edges;
    string kind;

    samples = plan_full[index] ? FULL_SAMPLES : SHORT_SAMPLES;
    kind = plan_full[index] ? "full" : "short";
    finished = completions;
    gtrim = 6'(plan_gains[index]);
    @(posedge sample);
    #(SETTLE);
    trim = 5'(plan_codes[index]);
    ramp_full = plan_full[index];
    vtest = level(0, plan_starts[index], plan_staggers[index]);
    ramp_start = 1'b1;

    for (int step = 1; step < samples; step++) begin
      @(negedge sample);
      #(SETTLE) vtest = level(step, plan_starts[index], plan_staggers[index]);
    end

    edges = 0;
    while (completions == finished) begin
      if (edges > 24 * SPARE_CONVERSIONS) $fatal(1, "tb_ramp: ramp %0d did not complete", index);
      @(posedge clk);
      edges++;
    end
    #(SETTLE);
    $display("ramp %0d trim %0d gain %0d kind %s stagger %g start %g position %0d last %0d ifo %0d transition %0d inl %0d dnl %0d",
             index, plan_codes[index], plan_gains[index], kind, plan_staggers[index], plan_starts[index],
             first_position, last_position, flag_ifo, flag_transition, flag_inl, flag_dnl);
    ramp_start = 1'b0;
  endtask

  // a logic stuck unknown never starts a ramp, so the whole plan has a time limit
  task automatic watch(int conversions);
    #(24.0 * HALF * conversions);
    $fatal(1, "tb_ramp: the plan ran past %0d conversions", conversions);
  endtask

  initial begin
    string path;
    int conversions;

    if (!$value$plusargs("plan=%s", path)) $fatal(1, "tb_ramp: no +plan=PATH");
    read_plan(path);
    conversions = 4;
    foreach (plan_full[index]) conversions += (plan_full[index] ? FULL_SAMPLES : SHORT_SAMPLES) + SPARE_CONVERSIONS + 2;
    fork
      watch(conversions);
    join_none

    // reset over two rising edges
    repeat (2) @(posedge clk);
    #(HALF / 2) rst_n = 1'b1;
    for (int index = 0; index < plan_codes.size(); index++) run_ramp(index);

    $display("tb_ramp summary: ramps %0d", plan_codes.size());
    $finish;
  end

endmodule
