// Logic top and analog model of the model testbenches, with the self-test idle.

  localparam real HALF = 1.0e3 / 2.4;    // ns, half a cycle of 1.2 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic [4:0] trim;
  logic [5:0] gtrim = 6'd32;
  logic       cmp;
  logic       sample, convert, cmp_clk, done;
  logic [7:0] dac, data;
  logic [4:0] tdrv;
  logic       ramp_start = 1'b0;     // self-test idle, as in the transistor benches
  logic       ramp_full = 1'b0;
  logic       flag_ifo, flag_transition, flag_inl, flag_dnl, test_done;
  logic [5:0] first_position, last_position;
  logic [4:0] gain_up, gain_down;
  real        vin = 0.0;
  real        vtest = 0.0;

  piert_logic logic_top (.*);
  piert_analog_model analog (.*);

  always #(HALF) clk = ~clk;

  // SAMPLING INSTANTS
  int  sampled = 0;                  // since reset
  real sampled_level;                // input held for the conversion under way

  always @(negedge sample) if (rst_n) begin
    sampled_level = vin;
    sampled++;
  end

  // TRIM CODES AND MODEL
  task automatic read_trim(input string bench, output int code);
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "%s: no +trim=CODE", bench);
    if (code < 0 || code > 31) $fatal(1, "%s: trim code %0d outside 0 to 31", bench, code);
    trim = 5'(code);
  endtask

  // the gain code is optional and stays at unity without +gain=CODE
  task automatic read_gain(input string bench, output int code);
    if (!$value$plusargs("gain=%d", code)) code = 32;
    if (code < 0 || code > 63) $fatal(1, "%s: gain code %0d outside 0 to 63", bench, code);
    gtrim = 6'(code);
  endtask

  // The model reads its parameter file at time 0, so its noise is known from 1 ns on.
  task automatic wait_noise_free(input string bench, input string method);
    #1;
    if (analog.noise_rms != 0.0)
      $fatal(1, "%s: noise_rms is %g, %s needs a noise-free model", bench, analog.noise_rms, method);
  endtask
