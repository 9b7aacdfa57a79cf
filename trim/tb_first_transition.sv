// First transition level of the SAR logic around the noise-free analog model, by bisection.
`timescale 1ns / 1ps

module tb_first_transition;

  `include "model_bench.svh"

  localparam real LOW_LSB = -16.0;       // below the first transition at any trim code
  localparam real HIGH_LSB = 16.0;
  localparam int PROBES = 30;            // 32 LSB / 2^30 is 3e-8 LSB

  // PROBES
  // The first conversion checks the low bound and the second the high bound,
  // then each one halves the interval. The next level is set at done, well
  // before the next sampling instant.
  real lsb, low, high;
  int  conversions = 0;

  always @(posedge done) if (sampled > 0) begin
    conversions++;
    if (sampled_level == low && data != 8'd0)
      $fatal(1, "tb_first_transition: code %0d at the low bound %.1f LSB", data, LOW_LSB);
    if (sampled_level == high && data == 8'd0)
      $fatal(1, "tb_first_transition: code 0 at the high bound %.1f LSB", HIGH_LSB);
    if (conversions > 2) begin
      if (data == 8'd0) low = sampled_level;
      else high = sampled_level;
    end
    vin = (conversions == 1) ? high : (low + high) / 2.0;
  end

  initial begin
    int trim_code;

    read_trim("tb_first_transition", trim_code);
    wait_noise_free("tb_first_transition", "bisection");
    lsb = analog.vref / 256.0;
    low = LOW_LSB * lsb;
    high = HIGH_LSB * lsb;
    vin = low;

    #(4 * HALF) rst_n = 1'b1;
    wait (conversions == PROBES + 2);
    $display("first_transition %.12f", high);
    $display("tb_first_transition summary: trim %0d vref %.9f temp %.3f vdd %.3f conversions %0d",
             trim_code, analog.vref, analog.temp, analog.vdd, conversions);
    $finish;
  end

endmodule
