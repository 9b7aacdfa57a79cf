// One transition level of the SAR logic around the noise-free analog model, by bisection.
`timescale 1ns / 1ps

module tb_transition;

  `include "model_bench.svh"

  localparam real SPAN_LSB = 20.0;       // either side of the ideal level, past any trim or gain code
  localparam int PROBES = 30;            // 40 LSB / 2^30 is 4e-8 LSB

  // PROBES
  // The first conversion checks the low bound and the second the high bound,
  // then each one halves the interval. The next level is set at done, well
  // before the next sampling instant.
  int  target;                           // the code whose transition is found, 1 or 255
  real lsb, low, high;
  int  conversions = 0;

  always @(posedge done) if (sampled > 0) begin
    conversions++;
    if (sampled_level == low && data >= target)
      $fatal(1, "tb_transition: code %0d at the low bound %.1f LSB", data, target - SPAN_LSB);
    if (sampled_level == high && data < target)
      $fatal(1, "tb_transition: code %0d at the high bound %.1f LSB", data, target + SPAN_LSB);
    if (conversions > 2) begin
      if (data < target) low = sampled_level;
      else high = sampled_level;
    end
    vin = (conversions == 1) ? high : (low + high) / 2.0;
  end

  initial begin
    int trim_code, gain_code;

    read_trim("tb_transition", trim_code);
    read_gain("tb_transition", gain_code);
    if (!$value$plusargs("code=%d", target)) $fatal(1, "tb_transition: no +code=CODE");
    if (target != 1 && target != 255) $fatal(1, "tb_transition: transition %0d is neither 1 nor 255", target);
    wait_noise_free("tb_transition", "bisection");
    lsb = analog.vref / 256.0;
    low = (target - SPAN_LSB) * lsb;
    high = (target + SPAN_LSB) * lsb;
    vin = low;

    #(4 * HALF) rst_n = 1'b1;
    wait (conversions == PROBES + 2);
    $display("transition %.12f", high);
    $display("tb_transition summary: code %0d trim %0d gain %0d vref %.9f temp %.3f vdd %.3f conversions %0d",
             target, trim_code, gain_code, analog.vref, analog.temp, analog.vdd, conversions);
    $finish;
  end

endmodule
