// Wrapper of the PIERT logic for ngspice's d_cosim, one input vector and two output vectors.
`timescale 1ns / 1ps

module piert_logic_cosim (
    input  logic [16:0] inputs,    // clk rst_n test trim[4:0] gtrim[5:0] cmp ramp_start ramp_full
    output logic [24:0] outputs,   // sample convert dac[7:0] cmp_clk tdrv[4:0] data[7:0] done
    output logic [9:0]  gains      // gain_up[4:0] gain_down[4:0]
);

  // The Icarus shim passes each port as one 32-bit word and hangs on a wider
  // one, so the gain groups take a second output vector. The self-test's
  // outputs end here because the transistor benches only convert.
  logic [5:0] first_position, last_position;
  logic       flag_ifo, flag_transition, flag_inl, flag_dnl, test_done;

  // d_cosim maps the first bridge of each list onto the leftmost bit
  piert_logic logic_top (
      .clk            (inputs[16]),
      .rst_n          (inputs[15]),
      .test           (inputs[14]),
      .trim           (inputs[13:9]),
      .gtrim          (inputs[8:3]),
      .cmp            (inputs[2]),
      .ramp_start     (inputs[1]),
      .ramp_full      (inputs[0]),
      .sample         (outputs[24]),
      .convert        (outputs[23]),
      .dac            (outputs[22:15]),
      .cmp_clk        (outputs[14]),
      .tdrv           (outputs[13:9]),
      .data           (outputs[8:1]),
      .done           (outputs[0]),
      .gain_up        (gains[9:5]),
      .gain_down      (gains[4:0]),
      .flag_ifo,
      .flag_transition,
      .flag_inl,
      .flag_dnl,
      .first_position,
      .last_position,
      .test_done
  );

endmodule
