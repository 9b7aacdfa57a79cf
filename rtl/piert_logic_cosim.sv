// Wrapper of the PIERT logic for ngspice's d_cosim, one vector each way.
`timescale 1ns / 1ps

module piert_logic_cosim (
    input  logic [10:0] inputs,    // clk rst_n test trim[4:0] cmp ramp_start ramp_full
    output logic [24:0] outputs    // sample convert dac[7:0] cmp_clk tdrv[4:0] data[7:0] done
);

  // d_cosim with Icarus hangs on an output vector wider than 32 bits, so the
  // self-test's outputs end here. The transistor benches only convert.
  logic [5:0] first_position;
  logic       flag_ifo, flag_transition, flag_inl, flag_dnl, test_done;

  // d_cosim maps the first bridge of each list onto the leftmost bit
  piert_logic logic_top (
      .clk            (inputs[10]),
      .rst_n          (inputs[9]),
      .test           (inputs[8]),
      .trim           (inputs[7:3]),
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
      .flag_ifo,
      .flag_transition,
      .flag_inl,
      .flag_dnl,
      .first_position,
      .test_done
  );

endmodule
