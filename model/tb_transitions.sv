// Static transition levels of the SAR logic around the analog model, from a noise-free fine ramp.
`timescale 1ns / 1ps

module tb_transitions;

  `include "model_bench.svh"

  localparam int STEPS_PER_LSB = 64;     // ramp step 1/64 LSB, the resolution of every transition
  localparam int START_LSB = -16;        // far below the first transition at any trimmed or untrimmed offset
  localparam int STOP_LSB = 512;         // 2 VREF, past the top transition of any positive weights
  localparam int CODES = 256;

  // A sequencer that stops converting ends the run, since the ramp moves only with sample.
  int cycles = 0;
  always @(posedge clk) begin
    cycles++;
    if (cycles > 12 * ((STOP_LSB - START_LSB) * STEPS_PER_LSB + 3)) $fatal(1, "tb_transitions: the ramp did not finish");
  end

  // RAMP
  // The level moves half a cycle after each sampling instant, well clear of
  // the model's own sampling on the same edge.
  real lsb;
  int  step_index = START_LSB * STEPS_PER_LSB;

  function automatic real level_at(int index);
    level_at = real'(index) * lsb / real'(STEPS_PER_LSB);
  endfunction

  always @(negedge sample) if (rst_n) #(HALF) begin
    step_index++;
    vin = level_at(step_index);
  end

  // TRANSITIONS
  // transition[k] is the first level that converts to code k or above, so a
  // missing code takes the level of the next code present.
  real transition [CODES];
  int  reached = 0;
  int  conversions = 0;
  int  backward = 0;
  int  last_code = 0;

  always @(posedge done) if (sampled > 0) begin
    conversions++;
    if (conversions == 1 && data != 8'd0)
      $fatal(1, "tb_transitions: the ramp starts at %0d LSB on code %0d, not 0", START_LSB, data);
    if (int'(data) < last_code) backward++;
    last_code = int'(data);
    while (reached < int'(data)) begin
      reached++;
      transition[reached] = sampled_level;
    end
  end

  initial begin
    int trim_code;

    read_trim("tb_transitions", trim_code);
    wait_noise_free("tb_transitions", "the ramp");
    lsb = analog.vref / real'(CODES);
    vin = level_at(step_index);

    #(4 * HALF) rst_n = 1'b1;
    wait (reached == CODES - 1 || step_index > STOP_LSB * STEPS_PER_LSB);
    if (reached != CODES - 1)
      $fatal(1, "tb_transitions: code %0d is the highest reached at %0d LSB", reached, STOP_LSB);

    for (int code = 1; code < CODES; code++)
      $display("transition %0d %.9f", code, transition[code]);
    $display("tb_transitions summary: transitions %0d trim %0d step_lsb %.6f conversions %0d backward %0d",
             reached, trim_code, 1.0 / real'(STEPS_PER_LSB), conversions, backward);
    $finish;
  end

endmodule
