// Reset testbench of the PIERT logic, counting output bits left unknown.
`timescale 1ns / 1ps

module tb_reset;

  localparam real HALF = 1.0e3 / 2.4;    // ns, half a cycle of 1.2 MHz
  localparam real PROBE = 20.0;          // ns after an edge and before the next
  localparam real RESOLVE = 150.0;       // ns from cmp_clk rising to a valid cmp
  localparam real LEVEL = 77.5;          // LSB, input seen by the comparator
  localparam int POWER_UP_PROBES = 20;
  localparam int RAMP_CONVERSIONS = 35;  // a short ramp of 32 and the conversion in flight

  // every input starts unknown, as at power-up
  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       test = 1'bx;
  logic [4:0] trim = 5'bx;
  logic [5:0] gtrim = 6'bx;
  logic       cmp = 1'bx;
  logic       ramp_start = 1'bx;
  logic       ramp_full = 1'bx;
  logic       sample, convert, cmp_clk, done;
  logic [7:0] dac, data;
  logic [4:0] tdrv, gain_up, gain_down;
  logic       flag_ifo, flag_transition, flag_inl, flag_dnl, test_done;
  logic [5:0] first_position, last_position;

  piert_logic dut (.*);

  // COMPARATOR
  // Unknown until its first decision and again while it regenerates.
  always @(posedge cmp_clk) begin
    cmp = 1'bx;
    #(RESOLVE) cmp = LEVEL > real'(dac);
  end

  // PROBES
  localparam int OUTPUT_BITS = 52;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int checks = 0;

  assign outputs = {sample, convert, dac, cmp_clk, tdrv, data, done, gain_up, gain_down,
                    flag_ifo, flag_transition, flag_inl, flag_dnl, first_position, last_position, test_done};

  function automatic string bit_name(int position);
    if (position == 51) return "sample";
    if (position == 50) return "convert";
    if (position >= 42) return $sformatf("dac[%0d]", position - 42);
    if (position == 41) return "cmp_clk";
    if (position >= 36) return $sformatf("tdrv[%0d]", position - 36);
    if (position >= 28) return $sformatf("data[%0d]", position - 28);
    if (position == 27) return "done";
    if (position >= 22) return $sformatf("gain_up[%0d]", position - 22);
    if (position >= 17) return $sformatf("gain_down[%0d]", position - 17);
    if (position == 16) return "flag_ifo";
    if (position == 15) return "flag_transition";
    if (position == 14) return "flag_inl";
    if (position == 13) return "flag_dnl";
    if (position >= 7) return $sformatf("first_position[%0d]", position - 7);
    if (position >= 1) return $sformatf("last_position[%0d]", position - 1);
    return "test_done";
  endfunction

  task automatic probe(string where);
    checks++;
    for (int position = 0; position < OUTPUT_BITS; position++) begin
      if ((outputs[position] === 1'bx || outputs[position] === 1'bz) && !ever_unknown[position]) begin
        ever_unknown[position] = 1'b1;
        $display("UNKNOWN at %0.1f ns, %s: %s is %b", $realtime, where, bit_name(position), outputs[position]);
      end
    end
  endtask

  task automatic probe_half(string where);
    #(PROBE) probe(where);
    #(HALF - 2 * PROBE) probe(where);
  endtask

  // STIMULUS
  initial begin
    int unknown_count;

    #(100.0);
    rst_n = 1'b0;

    // reset with the clock and every other input unknown
    for (int index = 0; index < POWER_UP_PROBES; index++) #(100.0) probe("reset, clock unknown");

    // reset with a running clock, data inputs still unknown
    clk = 1'b0;
    fork
      forever #(HALF) clk = ~clk;
    join_none
    for (int index = 0; index < 6; index++) begin
      @(clk);
      probe_half("reset, clock running");
    end

    // Release a quarter cycle after a rising edge, so that the falling-edge
    // flops see the state before h0 begins.
    @(posedge clk);
    #(HALF / 2);
    rst_n = 1'b1;
    test = 1'b0;
    ramp_start = 1'b0;
    ramp_full = 1'b0;
    #(PROBE) probe("released");
    @(negedge clk);
    probe_half("released, clock low");

    // first conversion and the start of the next, trim and gain code known from h2
    @(posedge clk);
    for (int h = 0; h < 30; h++) begin
      if (h == 2) begin
        trim = 5'b01011;
        gtrim = 6'd45;
      end
      probe_half($sformatf("h%0d after release", h));
      @(clk);
    end

    // a short ramp on a steady input, through to test_done
    #(PROBE);
    test = 1'b1;
    ramp_start = 1'b1;
    for (int h = 0; h < 24 * RAMP_CONVERSIONS; h++) begin
      probe_half($sformatf("h%0d of the ramp", h));
      @(clk);
    end

    unknown_count = 0;
    for (int position = 0; position < OUTPUT_BITS; position++) unknown_count += ever_unknown[position];
    $display("tb_reset summary: checks %0d unknown outputs %0d", checks, unknown_count);
    $finish;
  end

endmodule
