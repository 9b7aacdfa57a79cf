// Static transition levels of the SAR logic around the analog model, on a 1/64 LSB grid.
`timescale 1ns / 1ps

module tb_transitions;

  `include "model_bench.svh"

  localparam int STEPS_PER_LSB = 64;     // grid of 1/64 LSB, the resolution of every transition
  localparam int COARSE = 16;            // grid steps of the coarse ramp, a quarter LSB
  localparam int START_LSB = -16;        // far below the first transition at any trimmed or untrimmed offset
  localparam int STOP_LSB = 512;         // 2 VREF, past the top transition of any positive weights
  localparam int CODES = 256;

  real lsb;
  int  conversions = 0;

  // A sequencer that stops converting ends the run.
  localparam int CONVERSION_LIMIT = (STOP_LSB - START_LSB) * STEPS_PER_LSB / COARSE + 4 * (CODES - 1) + 2;
  int cycles = 0;
  always @(posedge clk) begin
    cycles++;
    if (cycles > 12 * (CONVERSION_LIMIT + 3)) $fatal(1, "tb_transitions: the sequencer stopped converting");
  end

  function automatic real level_at(int index);
    level_at = real'(index) * lsb / real'(STEPS_PER_LSB);
  endfunction

  // CONVERSION AT A LEVEL
  // The level is set as the sequencer starts tracking, and the result is that
  // of the conversion sampled next.
  task automatic convert_at(input int index, output int code);
    int target;
    @(posedge sample);
    vin = level_at(index);
    target = sampled + 1;
    wait (sampled == target);
    @(posedge done);
    code = int'(data);
    conversions++;
  endtask

  // TRANSITIONS
  // transition[k] is the first grid level that converts to code k or above,
  // so a missing code takes the level of the next code present. A SAR's
  // code never falls as its input rises (the first bit that differs between
  // two inputs is decided on the same trial level), so each transition is
  // found by bisection inside the coarse step where the ramp first reached
  // it, with the same result as a ramp over the whole grid.
  real transition [CODES];
  int  reached = 0;
  int  backward = 0;

  initial begin
    int trim_code, gain_code, index, code, last_code, low, high, middle, found;

    read_trim("tb_transitions", trim_code);
    read_gain("tb_transitions", gain_code);
    wait_noise_free("tb_transitions", "the search");
    lsb = analog.vref / real'(CODES);
    #(4 * HALF) rst_n = 1'b1;

    index = START_LSB * STEPS_PER_LSB;
    convert_at(index, last_code);
    if (last_code != 0)
      $fatal(1, "tb_transitions: the ramp starts at %0d LSB on code %0d, not 0", START_LSB, last_code);

    while (reached < CODES - 1) begin
      index += COARSE;
      if (index > STOP_LSB * STEPS_PER_LSB)
        $fatal(1, "tb_transitions: code %0d is the highest reached at %0d LSB", reached, STOP_LSB);
      convert_at(index, code);
      if (code < last_code) backward++;
      last_code = code;

      while (reached < code) begin
        reached++;
        low = index - COARSE;            // below transition reached, since it was not reached there
        high = index;
        while (high - low > 1) begin
          middle = (low + high) / 2;
          convert_at(middle, found);
          if (found >= reached) high = middle;
          else low = middle;
        end
        transition[reached] = level_at(high);
      end
    end

    for (int code = 1; code < CODES; code++)
      $display("transition %0d %.9f", code, transition[code]);
    $display("tb_transitions summary: transitions %0d trim %0d gain %0d step_lsb %.6f conversions %0d backward %0d",
             reached, trim_code, gain_code, 1.0 / real'(STEPS_PER_LSB), conversions, backward);
    $finish;
  end

endmodule
