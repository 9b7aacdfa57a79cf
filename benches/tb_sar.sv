// Self-checking testbench of the SAR sequencer and the self-test's ramp handling.
`timescale 1ns / 1ps

module tb_sar;

  localparam real HALF = 1.0e3 / 2.4;    // ns, half a cycle of 1.2 MHz
  localparam real PROBE = 20.0;          // ns after an edge and before the next
  localparam real RESOLVE = 150.0;       // ns from cmp_clk rising to a valid cmp
  localparam int SPREAD_COUNT = 64;
  localparam int MESSAGE_LIMIT = 30;
  localparam logic [4:0] TRIM_ZERO = 5'b10000;
  localparam logic [5:0] GAIN_UNITY = 6'd32;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test = 1'b0;
  logic [4:0] trim = TRIM_ZERO;
  logic [5:0] gtrim = GAIN_UNITY;
  logic       cmp;
  logic       ramp_start = 1'b0;
  logic       ramp_full = 1'b0;
  logic       sample, convert, cmp_clk, done;
  logic [7:0] dac, data;
  logic [4:0] tdrv, gain_up, gain_down;
  logic       flag_ifo, flag_transition, flag_inl, flag_dnl, test_done;
  logic [5:0] first_position, last_position;

  piert_logic dut (.*);

  always #(HALF) clk = ~clk;

  // COMPARATOR
  // Its output is unknown while it regenerates, so a decision read too
  // early turns into an X that the checks count. The self-test's ramps
  // run on the model instead.
  real  input_level = 0.0;               // LSB
  real  held_level = 0.0;
  logic ideal_cmp = 1'b0;
  logic model_cmp;
  bit   on_model = 1'b0;

  assign cmp = on_model ? model_cmp : ideal_cmp;

  always @(negedge sample) held_level = input_level;

  always @(posedge cmp_clk) begin
    ideal_cmp = 1'bx;
    #(RESOLVE) ideal_cmp = held_level > real'(dac);
  end

  real vin = 0.0;
  real vtest = 0.0;

  piert_analog_model analog (.*, .cmp(model_cmp));

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic fail_check(string what);
    failures++;
    if (failures <= MESSAGE_LIMIT) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic check_field(string where, string name, logic [7:0] got, logic [7:0] want);
    checks++;
    if (got !== want) fail_check($sformatf("%s %s is %b, expected %b", where, name, got, want));
  endtask

  // GAIN CODE
  // Groups on the top plate above 32, on the held plate below it, and code 0
  // as code 1.
  function automatic logic [4:0] groups_up(logic [5:0] gain_code);
    return (gain_code > 6'd32) ? 5'(gain_code - 6'd32) : 5'd0;
  endfunction

  function automatic logic [4:0] groups_down(logic [5:0] gain_code);
    if (gain_code >= 6'd32) return 5'd0;
    if (gain_code == 6'd0) return 5'd31;
    return 5'(6'd32 - gain_code);
  endfunction

  task automatic check_gain(string where, logic [5:0] gain_code);
    check_field(where, "gain_up", gain_up, groups_up(gain_code));
    check_field(where, "gain_down", gain_down, groups_down(gain_code));
  endtask

  // Outputs expected during half cycle h of a conversion to code, after a
  // conversion whose result was data_before, with gain_code taken at h0.
  task automatic check_half(int h, logic [7:0] code, logic [4:0] trim_code, logic [7:0] data_before,
                            logic [5:0] gain_code);
    logic [7:0] want_dac;
    int decided;
    string where;

    where = $sformatf("h%0d", h);
    decided = (h >= 7 && h <= 22) ? (h - 5) / 2 : 0;
    if (h < 5 || h == 23) want_dac = 8'd0;
    else if (decided == 8) want_dac = code;
    else want_dac = ((code >> (8 - decided)) << (8 - decided)) | (8'd1 << (7 - decided));

    check_field(where, "sample", sample, h <= 3);
    check_field(where, "convert", convert, h >= 5 && h <= 21);
    check_field(where, "cmp_clk", cmp_clk, h % 2 == 0 && h >= 6 && h <= 20);
    check_field(where, "tdrv", tdrv, (h >= 5 && h <= 21) ? trim_code : TRIM_ZERO);
    check_field(where, "dac", dac, want_dac);
    check_field(where, "done", done, h == 21 || h == 22);
    check_field(where, "data", data, (h == 21 || h == 22 || h == 23) ? code : data_before);
    check_gain(where, gain_code);
    check_self_test_idle(where);
  endtask

  // without a rise of ramp_start the self-test never starts
  task automatic check_self_test_idle(string where);
    check_field(where, "self-test flags", {flag_ifo, flag_transition, flag_inl, flag_dnl}, 4'b0000);
    check_field(where, "first_position", first_position, 6'd0);
    check_field(where, "last_position", last_position, 6'd0);
    check_field(where, "test_done", test_done, 1'b0);
  endtask

  task automatic check_reset_state(string when);
    check_field(when, "sample", sample, 1'b1);
    check_field(when, "convert", convert, 1'b0);
    check_field(when, "cmp_clk", cmp_clk, 1'b0);
    check_field(when, "tdrv", tdrv, TRIM_ZERO);
    check_field(when, "dac", dac, 8'd0);
    check_field(when, "done", done, 1'b0);
    check_field(when, "data", data, 8'd0);
    check_gain(when, GAIN_UNITY);
    check_self_test_idle(when);
  endtask

  // EDGE COUNTS
  // Two probes a half cycle cannot see a short pulse, so edges are counted too.
  int sample_rises, convert_rises, cmp_clk_rises, done_rises;

  always @(posedge sample) sample_rises++;
  always @(posedge convert) convert_rises++;
  always @(posedge cmp_clk) cmp_clk_rises++;
  always @(posedge done) done_rises++;

  task automatic check_count(string name, int got, int want);
    checks++;
    if (got != want) fail_check($sformatf("%s rose %0d times in a conversion, expected %0d", name, got, want));
  endtask

  // CONVERSIONS
  // Each call begins on the rising edge that starts h0 and returns on the
  // next one. A conversion cut by reset stops at abort_half. gtrim moves to
  // gain_code at the start of gain_half, and the groups must keep the code
  // taken at this conversion's h0 until the next one begins.
  logic [7:0] last_data = 8'd0;
  logic after_reset = 1'b0;
  int abort_halves[9] = '{1, 4, 5, 6, 13, 20, 21, 22, 23};

  function automatic logic [7:0] ideal_code(real level);
    if (level < 0.0) return 8'd0;
    if (level >= 255.0) return 8'd255;
    return 8'(int'($floor(level)));
  endfunction

  task automatic convert_level(real level, logic [4:0] trim_code, int abort_half = -1,
                               logic [5:0] gain_code = GAIN_UNITY, int gain_half = 0);
    logic [7:0] code;
    logic [5:0] gain_taken;

    code = ideal_code(level);
    gain_taken = after_reset ? GAIN_UNITY : gtrim;
    input_level = level;
    trim = trim_code;
    sample_rises = 0;
    convert_rises = 0;
    cmp_clk_rises = 0;
    done_rises = 0;

    for (int h = 0; h < 24; h++) begin
      #(PROBE);
      if (h == gain_half) gtrim = gain_code;
      if (h == abort_half) begin
        reset_pulse(h % 2);
        return;
      end
      check_half(h, code, trim_code, last_data, gain_taken);
      #(HALF - 2 * PROBE) check_half(h, code, trim_code, last_data, gain_taken);
      if (h % 2 == 0) @(negedge clk);
      else @(posedge clk);
    end

    // sample is already high when the first conversion after reset begins
    check_count("sample", sample_rises, after_reset ? 0 : 1);
    check_count("convert", convert_rises, 1);
    check_count("cmp_clk", cmp_clk_rises, 8);
    check_count("done", done_rises, 1);
    last_data = code;
    after_reset = 1'b0;
  endtask

  // Holds reset over both edges and releases it a quarter cycle into the
  // low or the high phase, then waits for the rising edge that starts h0.
  task automatic reset_pulse(bit release_high = 1'b0);
    rst_n = 1'b0;
    #(PROBE) check_reset_state("reset asserted");
    @(posedge clk);
    #(PROBE) check_reset_state("reset, clock high");
    @(negedge clk);
    #(PROBE) check_reset_state("reset, clock low");
    if (release_high) @(posedge clk);
    #(HALF / 2) rst_n = 1'b1;
    #(PROBE) check_reset_state("reset released");
    if (release_high) begin
      @(negedge clk);
      #(PROBE) check_reset_state("reset released, clock low");
    end
    last_data = 8'd0;
    after_reset = 1'b1;
    @(posedge clk);
  endtask

  // SELF-TEST ON THE MODEL
  // The model file gives a 0.2 LSB offset and nothing else, so transition k
  // lies at k + 0.2 LSB and first shows on sample 4k + 13 of a clean ramp.
  localparam int SHORT_SAMPLES = 32;
  localparam int FULL_SAMPLES = 1035;
  localparam real SETTLE = 1.0;          // ns after the sampling instant before vtest moves
  localparam real OUTSIDE_LEVEL = 100.5; // LSB, sampled by the conversions before a ramp
  localparam real EARLY = 0.25;          // LSB added at the sample on level k
  localparam real LATE = 0.1;            // LSB taken off the sample after it
  localparam real TOP_START = 251.0;     // LSB, the gain trim's short ramp

  // TOP ramps start 254 LSB higher, so code 255 first shows on sample 17
  typedef enum int {CLEAN, NOISY, FLAT, TOP, TOP_NOISY} ramp_shape;

  int completions = 0;
  always @(posedge test_done) completions++;

  // Noise at a code edge is played back without model noise: the sample on
  // level k reads k, the next one k - 1, the one after k again. Counted once,
  // every code first shows on sample 4k + 12, one sample from its DNL limits.
  function automatic real ramp_volts(int index, ramp_shape shape);
    real level;
    bit noisy;
    if (shape == FLAT) level = -3.0;
    else if (shape == TOP || shape == TOP_NOISY) level = TOP_START + index / 4.0;
    else level = (index - 12) / 4.0;
    noisy = shape == NOISY || shape == TOP_NOISY;
    if (noisy && index >= 12 && index % 4 == 0) level += EARLY;
    if (noisy && index >= 13 && index % 4 == 1) level -= LATE;
    return level * analog.vref / 256.0;
  endfunction

  // ramp_start rises lead ns ahead of a sampling instant, or after it for a
  // negative lead. The first conversion sampled after the rise must be the
  // ramp's first sample, and every conversion before it samples OUTSIDE_LEVEL.
  // Flags given as x are not judged.
  task automatic model_ramp(string name, real lead, bit full, ramp_shape shape,
                            logic [5:0] want_first, logic [5:0] want_last, logic [3:0] want_flags);
    int samples, finished, edges;

    samples = full ? FULL_SAMPLES : SHORT_SAMPLES;
    finished = completions;
    ramp_full = full;
    @(posedge sample);
    #(SETTLE) vtest = OUTSIDE_LEVEL * analog.vref / 256.0;
    @(posedge sample);
    if (lead > 0.0) begin
      #(SETTLE) vtest = ramp_volts(0, shape);
      #(4 * HALF - SETTLE - lead) ramp_start = 1'b1;
    end else begin
      #(4 * HALF - lead) ramp_start = 1'b1;
      vtest = ramp_volts(0, shape);
    end

    for (int step = 1; step < samples; step++) begin
      @(negedge sample);
      #(SETTLE) vtest = ramp_volts(step, shape);
    end

    edges = 0;
    while (completions == finished && edges < 24 * 3) begin
      @(posedge clk);
      edges++;
    end
    checks++;
    if (completions == finished) fail_check($sformatf("%s: the ramp did not complete", name));
    #(PROBE);
    check_field(name, "first_position", first_position, want_first);
    check_field(name, "last_position", last_position, want_last);
    if (!$isunknown(want_flags))
      check_field(name, "flags ifo transition inl dnl", {flag_ifo, flag_transition, flag_inl, flag_dnl}, want_flags);
    ramp_start = 1'b0;
  endtask

  // STIMULUS
  initial begin
    int seed;
    real level;

    seed = 20240611;
    #(HALF / 2);
    reset_pulse();

    // Every code at its centre, trim stepping through all 32 codes and the
    // gain code through all 64, four times over, each time moved in another
    // half cycle of the conversion before.
    for (int code = 0; code < 256; code++) convert_level(code + 0.5, 5'(code), -1, 6'((37 * code) % 64), code % 24);

    // both ends, beyond the range and just inside it, and the gain code's ends and middle
    convert_level(-3.0, 5'd0, -1, 6'd0, 23);
    convert_level(0.001, 5'd31, -1, 6'd1, 4);
    convert_level(254.999, 5'd1, -1, 6'd31, 5);
    convert_level(255.5, 5'd30, -1, 6'd32, 0);
    convert_level(300.0, TRIM_ZERO, -1, 6'd33, 22);
    convert_level(127.999, 5'd15, -1, 6'd63, 3);
    convert_level(128.001, 5'd17, -1, 6'd0, 12);
    convert_level(128.5, 5'd17);

    // fixed-seed spread over the range and a little beyond
    for (int index = 0; index < SPREAD_COUNT; index++) begin
      level = ($unsigned($random(seed)) % 2_700_000 + 0.5) / 10_000.0 - 8.0;
      convert_level(level, 5'($random(seed)), -1, 6'($random(seed)), $unsigned($random(seed)) % 24);
    end

    // Reset in the middle of a conversion, then a whole one. The gain code
    // moves away from 32 before each reset, which must bring back unity.
    foreach (abort_halves[index]) begin
      convert_level(200.5 - 17 * index, 5'(3 * index), abort_halves[index], 6'(60 - 5 * index), 0);
      convert_level(37.5 + 23 * index, 5'(31 - index), -1, 6'(7 * index + 2), 1);
    end

    // self-test ramps on the model, the first of them a whole conversion later
    on_model = 1'b1;
    test = 1'b1;
    trim = TRIM_ZERO;
    gtrim = GAIN_UNITY;
    model_ramp("ramp_start 30 ns before sampling", 30.0, 1'b0, CLEAN, 6'd17, 6'd32, 4'b0000);
    model_ramp("ramp_start 30 ns after sampling", -30.0, 1'b0, CLEAN, 6'd17, 6'd32, 4'b0000);
    model_ramp("noise at every code edge, short ramp", 30.0, 1'b0, NOISY, 6'd16, 6'd32, 4'b0000);
    // the gain's ramp starts at code 250, where the detectors' verdicts mean nothing
    model_ramp("short ramp from 251 LSB", 30.0, 1'b0, TOP, 6'd0, 6'd17, 4'bx);
    model_ramp("noise at every code edge, short ramp from 251 LSB", -30.0, 1'b0, TOP_NOISY, 6'd0, 6'd16, 4'bx);
    model_ramp("noise at every code edge, full ramp", 30.0, 1'b1, NOISY, 6'd16, 6'd63, 4'b0000);
    // no transition at all: both positions saturate and do not wrap
    model_ramp("full ramp held at -3 LSB", 30.0, 1'b1, FLAT, 6'd63, 6'd63, 4'b1000);

    $display("tb_sar summary: checks %0d failures %0d", checks, failures);
    $finish;
  end

  // a hung bench never prints its summary
  initial begin
    #(24.0 * HALF * 2800.0);
    $display("tb_sar stopped at the time limit");
    $finish;
  end

endmodule
