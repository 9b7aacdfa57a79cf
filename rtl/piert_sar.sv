// Successive-approximation sequencer of the PIERT ADC, on both edges of the 1.2 MHz clock.

module piert_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,     // mux select, not read by the sequencer
    input  logic [4:0] trim,
    input  logic [5:0] gtrim,    // 32 is unity gain
    input  logic       cmp,      // 1 keeps the trial bit
    output logic       sample,
    output logic       convert,
    output logic [7:0] dac,
    output logic       cmp_clk,
    output logic [4:0] tdrv,
    output logic [7:0] data,
    output logic       done,
    output logic [4:0] gain_up,  // groups on the top plate
    output logic [4:0] gain_down // groups on the held plate
);

  localparam logic [4:0] TRIM_ZERO = 5'b10000;
  localparam logic [3:0] LAST_CYCLE = 4'd11;
  localparam logic [5:0] GAIN_UNITY = 6'd32;

  // RISING-EDGE STATE
  logic       running;
  logic [3:0] cycle;             // half cycles 2*cycle and 2*cycle+1
  logic [3:0] cycle_next;
  logic       convert_to_h21;
  logic [4:0] trim_held;
  logic [5:0] gain_held;

  // FALLING-EDGE STATE
  logic       convert_from_h5;
  logic       deciding;
  logic [7:0] trial;             // bit under decision, one-hot

  logic       tracking_starts;   // sample rises at the next rising edge
  logic [4:0] gain_held_units;

  // Decodes are written with ?: rather than if or case, so that a state
  // left unknown shows as X on the outputs in simulation and is not hidden.
  assign cycle_next = (!running || cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
  assign trial = (cycle >= 4'd3 && cycle <= 4'd10) ? 8'd1 << (4'd10 - cycle) : 8'd0;
  assign tracking_starts = running && cycle == LAST_CYCLE;

  // Release of rst_n may come at any time. On the first edge after it every
  // register but running loads its own reset value, and running is read one
  // whole cycle later, so a late release costs one cycle and nothing else.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running        <= 1'b0;
      cycle          <= 4'd0;
      sample         <= 1'b1;
      convert_to_h21 <= 1'b1;
      trim_held      <= TRIM_ZERO;
      gain_held      <= GAIN_UNITY;
    end else begin
      running        <= 1'b1;
      cycle          <= cycle_next;
      sample         <= cycle_next < 4'd2;
      convert_to_h21 <= cycle_next != LAST_CYCLE;
      trim_held      <= (cycle_next == 4'd2) ? trim : trim_held;
      gain_held      <= tracking_starts ? gtrim : gain_held;
    end
  end

  // Falling edges start the odd half cycles, h(2*cycle+1). Bit 7 is taken
  // at h7 and bit 0 at h21.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      convert_from_h5 <= 1'b0;
      deciding        <= 1'b0;
      dac             <= 8'd0;
      data            <= 8'd0;
      done            <= 1'b0;
    end else begin
      convert_from_h5 <= cycle >= 4'd2 && cycle <= 4'd10;
      deciding        <= cycle >= 4'd2 && cycle <= 4'd9;
      dac             <= (cycle == 4'd2) ? 8'b1000_0000
                       : (cycle == LAST_CYCLE) ? 8'd0
                       : (dac & ~trial) | (cmp ? trial : 8'd0) | (trial >> 1);
      data            <= (cycle == 4'd10) ? {dac[7:1], cmp} : data;
      done            <= cycle == 4'd10;
    end
  end

  // ANALOG HAND-OVER
  // Each output below is a gate on flops of opposite edges, or on clk and a
  // falling-edge flop, so only one input moves at any edge and no glitch
  // reaches the comparator clock or the drivers.
  assign convert = convert_from_h5 & convert_to_h21;
  assign tdrv    = convert ? trim_held : TRIM_ZERO;

  // GAIN CODE
  // The code is taken as tracking starts, so the bank selection is settled
  // long before the sampling instant. Code 0 holds 31 units, as code 1 does.
  assign gain_held_units = (gain_held[4:0] == 5'd0) ? 5'd1 : gain_held[4:0];
  assign gain_up         = gain_held[5] ? gain_held[4:0] : 5'd0;
  assign gain_down       = gain_held[5] ? 5'd0 : 5'd0 - gain_held_units;

  piert_clock_gate comparator_clock (
      .clk,
      .enable(deciding),
      .gated (cmp_clk)
  );

endmodule
