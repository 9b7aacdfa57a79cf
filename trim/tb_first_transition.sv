// First transition level of the SAR logic around the noise-free analog model, by bisection.
`timescale 1ns / 1ps

module tb_first_transition;

  localparam real HALF = 1.0e3 / 2.4;    // ns, half a cycle of 1.2 MHz
  localparam real LOW_LSB = -16.0;       // below the first transition at any trim code
  localparam real HIGH_LSB = 16.0;
  localparam int PROBES = 30;            // 32 LSB / 2^30 is 3e-8 LSB

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic [4:0] trim;
  logic       cmp;
  logic       sample, convert, cmp_clk, done;
  logic [7:0] dac, data;
  logic [4:0] tdrv;
  real        vin = 0.0;
  real        vtest = 0.0;

  piert_sar sar (.*);
  piert_analog_model analog (.*);

  always #(HALF) clk = ~clk;

  // PROBES
  // The first conversion checks the low bound and the second the high bound,
  // then each one halves the interval. The next level is set at done, well
  // before the next sampling instant.
  real lsb, low, high, sampled_level;
  int  conversions = 0;
  bit  sampled_once = 1'b0;

  always @(negedge sample) if (rst_n) begin
    sampled_level = vin;
    sampled_once = 1'b1;
  end

  always @(posedge done) if (sampled_once) begin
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

    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "tb_first_transition: no +trim=CODE");
    if (trim_code < 0 || trim_code > 31) $fatal(1, "tb_first_transition: trim code %0d outside 0 to 31", trim_code);
    trim = 5'(trim_code);

    // the model loads its parameters at time 0
    #1;
    if (analog.noise_rms != 0.0)
      $fatal(1, "tb_first_transition: noise_rms is %g, bisection needs a noise-free model", analog.noise_rms);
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
