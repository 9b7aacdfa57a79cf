// Logic of the PIERT macro: the SAR sequencer and the static self-test.

module piert_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,            // 1 selects vtest at the mux
    input  logic [4:0] trim,
    input  logic [5:0] gtrim,           // gain trim, 32 is unity
    input  logic       cmp,             // 1 keeps the trial bit
    input  logic       ramp_start,
    input  logic       ramp_full,
    output logic       sample,
    output logic       convert,
    output logic [7:0] dac,
    output logic       cmp_clk,
    output logic [4:0] tdrv,
    output logic [7:0] data,
    output logic       done,
    output logic [4:0] gain_up,
    output logic [4:0] gain_down,
    output logic       flag_ifo,        // 1 = fail
    output logic       flag_transition,
    output logic       flag_inl,
    output logic       flag_dnl,
    output logic [5:0] first_position,
    output logic [5:0] last_position,
    output logic       test_done
);

  piert_sar sar (
      .clk,
      .rst_n,
      .test,
      .trim,
      .gtrim,
      .cmp,
      .sample,
      .convert,
      .dac,
      .cmp_clk,
      .tdrv,
      .data,
      .done,
      .gain_up,
      .gain_down
  );

  piert_selftest selftest (
      .clk,
      .rst_n,
      .ramp_start,
      .ramp_full,
      .sample,
      .data,
      .done,
      .flag_ifo,
      .flag_transition,
      .flag_inl,
      .flag_dnl,
      .first_position,
      .last_position,
      .test_done
  );

endmodule
