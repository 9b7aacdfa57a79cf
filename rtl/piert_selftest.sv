// Ramp-driven static self-test of the PIERT ADC: IFO, transition, INL and DNL detectors.

module piert_selftest (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ramp_start,      // rise arms a ramp at the next sampling instant
    input  logic       ramp_full,       // 1 full ramp, 0 short ramp
    input  logic       sample,          // from the sequencer, falls at the sampling instant
    input  logic [7:0] data,
    input  logic       done,
    output logic       flag_ifo,        // 1 = fail
    output logic       flag_transition,
    output logic       flag_inl,
    output logic       flag_dnl,
    output logic [5:0] first_position,
    output logic [5:0] last_position,   // first sample of code 255, saturating at 63
    output logic       test_done
);

  // RAMPS
  // Both ramps start at -3 LSB and rise by a quarter LSB a conversion, so
  // sample i sits at (i - 12) / 4 LSB and the ideal first transition (1 LSB)
  // at sample 16. The full ramp stops on the upper edge of the last
  // transition's window, so its final code reads 255 exactly when transition
  // 255 lies below 255.5 LSB. For the gain trim the tester starts the short
  // ramp 254 LSB higher, which puts the ideal last transition on sample 16.
  localparam logic [10:0] SHORT_LAST = 11'd31;      // 4.75 LSB
  localparam logic [10:0] FULL_LAST = 11'd1034;     // 255.5 LSB

  // Transition k must first show on the four samples from k - 1/4 to
  // k + 1/2 LSB, which holds exactly when it lies within half an LSB of k.
  // The preset makes the reference counter's upper two bits read k mod 4 on
  // those samples: the counter holds (4 x level + 1) mod 16, i - 11 at sample i.
  localparam logic [3:0] REFERENCE_PRESET = 4'd5;

  // The first non-zero code must show on samples 15 to 18 (0.75 to 1.5 LSB).
  // The test uses the sample counter, not the reference counter, because the
  // reference counter aliases a first transition 4 LSB late into its window.
  localparam logic [5:0] OFFSET_FIRST = 6'd15;
  localparam logic [5:0] OFFSET_LAST = 6'd18;

  // Code 255 must not show before sample 1031 (254.75 LSB). The reference
  // counter repeats every 4 LSB, so a shift of 4 LSB (four missing codes)
  // lasting to the top reads inside every INL window, and only the whole code
  // shows it.
  localparam logic [10:0] FULL_TOP_FIRST = 11'd1031;

  localparam logic [1:0] EXPECTED_PRESET = 2'b01;   // code 1 is the first transition
  localparam logic [1:0] DNL_PRESET = 2'b11;        // 1 LSB after a transition the counter reads 00, rising
  localparam logic [5:0] POSITION_TOP = 6'd63;

  // RAMP CONTROL
  logic        ramp_start_last;
  logic        armed;                 // ramp_start rose by the previous edge, no ramp started since
  logic        sample_last;
  logic        running;
  logic        full;
  logic [10:0] index;                 // sample of the ramp under test
  logic [10:0] index_next;

  // DETECTORS
  logic [3:0]  reference;             // INL reference counter
  logic [1:0]  expected;              // detection counter: two LSBs of the next code
  logic [1:0]  updown;                // DNL up/down counter
  logic        rising;                // its up/down flag
  logic        interval_open;         // a transition has been counted
  logic        position_found;
  logic        tracking;              // falling edge, last_position follows index
  logic        last_clock;

  logic ramp_rise, armed_now, sampled, start, take, last, transition, skip, first_code;
  logic       nonzero, top_code, top_taken, accepted, rising_next;
  logic [1:0] updown_next;

  assign ramp_rise = ramp_start & ~ramp_start_last;
  assign armed_now = armed | ramp_rise;

  // sample fell at the previous rising edge, which was the sampling instant,
  // and armed holds what was known by that edge
  assign sampled = sample_last & ~sample;
  assign start = sampled & armed;

  // done is high over exactly one rising edge, at h22 of each conversion
  assign take = running & done;
  assign last = index == (full ? FULL_LAST : SHORT_LAST);
  assign nonzero = data != 8'd0;
  assign top_code = data == 8'hff;
  assign first_code = index == 11'd0;
  assign index_next = start ? 11'd0 : take ? index + 11'd1 : index;

  // TRANSITION DETECTOR
  // Against the last counted code, the two LSBs may stay, step back one code
  // (noise at a code edge) or reach the next code, which counts a transition
  // and moves the detection counter on, so a code toggling at its edge counts
  // once. flag_transition marks two LSBs that are two codes ahead of the last
  // counted code: one missing code, or an output that fell back three. Two or
  // three missing codes look like a step back or a transition to the two
  // LSBs, and four alias to a transition, so longer runs are left to the INL
  // and DNL detectors and to the full code's check at the top.
  assign transition = data[1:0] == expected;
  assign skip = data[1:0] == expected + 2'd1;

  // DNL DETECTOR
  // The counter runs 11, 10, 01, 00 falling, then 00, 01, 10, 11 rising and
  // holds at 11. At the next transition the states 00 falling, 00 rising and
  // 01 rising are accepted: intervals of 3, 4 or 5 samples.
  always_comb begin
    rising_next = rising;
    updown_next = updown;
    if (!rising) begin
      if (updown == 2'b00) rising_next = 1'b1;
      else updown_next = updown - 2'd1;
    end else if (updown != 2'b11) begin
      updown_next = updown + 2'd1;
    end
  end

  assign accepted = updown_next == 2'b00 || (updown_next == 2'b01 && rising_next);

  // RAMP START
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ramp_start_last <= 1'b0;
      armed           <= 1'b0;
      sample_last     <= 1'b0;
    end else begin
      ramp_start_last <= ramp_start;
      sample_last     <= sample;
      // a rise after the sampling instant waits for the next conversion
      armed           <= start ? ramp_rise : armed_now;
    end
  end

  // SAMPLE COUNTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) index <= 11'd0;
    else index <= index_next;
  end

  // CODE 255 POSITION
  // last_position is clocked through a gate and loads the counter's next
  // value while tracking, so it reads the counter from the start of a ramp.
  // The gate is shut on the edge that takes the first code 255 and stays
  // shut after it, or once the counter reaches 63. Every input of its enable
  // (tracking, done, data) is a falling-edge flop, which keeps the enable
  // still while clk is high.
  assign top_taken = done & top_code;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) tracking <= 1'b0;
    else if (start) tracking <= 1'b1;
    else if (top_taken || last_position == POSITION_TOP) tracking <= 1'b0;
  end

  piert_clock_gate last_gate (
      .clk,
      .enable(tracking & ~top_taken),
      .gated (last_clock)
  );

  always_ff @(posedge last_clock or negedge rst_n) begin
    if (!rst_n) last_position <= 6'd0;
    else last_position <= index_next[5:0];
  end

  // SAMPLES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running         <= 1'b0;
      full            <= 1'b0;
      test_done       <= 1'b0;
      reference       <= REFERENCE_PRESET;
      expected        <= EXPECTED_PRESET;
      updown          <= DNL_PRESET;
      rising          <= 1'b0;
      interval_open   <= 1'b0;
      position_found  <= 1'b0;
      first_position  <= 6'd0;
      flag_ifo        <= 1'b0;
      flag_transition <= 1'b0;
      flag_inl        <= 1'b0;
      flag_dnl        <= 1'b0;
    end else if (start) begin
      running         <= 1'b1;
      full            <= ramp_full;
      test_done       <= 1'b0;
      reference       <= REFERENCE_PRESET;
      expected        <= EXPECTED_PRESET;
      updown          <= DNL_PRESET;
      rising          <= 1'b0;
      interval_open   <= 1'b0;
      position_found  <= 1'b0;
      first_position  <= 6'd0;
      flag_ifo        <= 1'b0;
      flag_transition <= 1'b0;
      flag_inl        <= 1'b0;
      flag_dnl        <= 1'b0;
    end else if (take) begin
      reference <= reference + 4'd1;

      // IFO: first code, offset, final code
      if (first_code && nonzero) flag_ifo <= 1'b1;
      if (!position_found) begin
        if (nonzero) begin
          position_found <= 1'b1;
          if (first_position < OFFSET_FIRST || first_position > OFFSET_LAST) flag_ifo <= 1'b1;
        end else begin
          if (first_position != POSITION_TOP) first_position <= first_position + 6'd1;
          if (last) flag_ifo <= 1'b1;
        end
      end
      // only the full ramp's final code is judged
      if (last && full && !top_code) flag_ifo <= 1'b1;
      if (full && top_code && index < FULL_TOP_FIRST) flag_ifo <= 1'b1;

      // TRANSITION, INL, DNL
      if (skip) flag_transition <= 1'b1;
      if (transition) begin
        expected      <= expected + 2'd1;
        updown        <= DNL_PRESET;
        rising        <= 1'b0;
        interval_open <= 1'b1;
        if (reference[3:2] != expected) flag_inl <= 1'b1;
        if (interval_open && !accepted) flag_dnl <= 1'b1;
      end else begin
        updown <= updown_next;
        rising <= rising_next;
      end

      if (last) begin
        running   <= 1'b0;
        test_done <= 1'b1;
      end
    end
  end

endmodule
