// Real-number model of the PIERT analog macro at the logic's ports.
`timescale 1ns / 1ps

module piert_analog_model (
    input  real        vin,
    input  real        vtest,
    input  logic       test,
    input  logic       sample,
    input  logic       convert,
    input  logic [7:0] dac,
    input  logic       cmp_clk,
    input  logic [4:0] tdrv,
    input  logic [4:0] gain_up,
    input  logic [4:0] gain_down,
    output logic       cmp
);

  localparam logic [4:0] TRIM_MID = 5'b10000;
  localparam real RESOLVE = 20.0;        // ns from cmp_clk rising to cmp, the ss figure rounded up
  localparam int NAMES = 40;

  // PARAMETERS
  // Read once from the file named by +model=PATH. Every name must be given.
  real vref;                             // V, the bench's nominal reference
  real weight [8];                       // V, VREF x C(bit) / C(array), bd included in C(array)
  real attenuation;                      // C(array) / C(top plate), input to top plate
  real offset_point [3];                 // V, input-referred trip less the MSB weight, trim at mid-code
  real offset_temp [3];                  // C
  real offset_vdd [3];                   // V
  real trim_weight [5];                  // V, input-referred trip shift of each bank bit from mid-code
  real up_weight [5];                    // relative gain of each top-plate group when selected
  real down_weight [5];                  // the same of each held-plate group, negative
  real vref_error;                       // relative, the reference's own error against the bench's volts
  real bow;                              // V, second-order error of the sampled input at mid-scale
  real noise_rms;                        // V at the comparator input, from .noise
  real temp;                             // C, operating point of this run
  real vdd;                              // V
  int  seed;

  // STATE
  real held;                             // input at the sampling instant
  real offset;                           // at (temp, vdd), trim at mid-code

  // Unrolled sums: loops in automatic functions cost Icarus most of a fine ramp's run time.
  function automatic real gain_shift(logic [4:0] up, logic [4:0] down);
    gain_shift = (up[0] ? up_weight[0] : 0.0) + (up[1] ? up_weight[1] : 0.0) + (up[2] ? up_weight[2] : 0.0)
               + (up[3] ? up_weight[3] : 0.0) + (up[4] ? up_weight[4] : 0.0)
               + (down[0] ? down_weight[0] : 0.0) + (down[1] ? down_weight[1] : 0.0)
               + (down[2] ? down_weight[2] : 0.0) + (down[3] ? down_weight[3] : 0.0)
               + (down[4] ? down_weight[4] : 0.0);
  endfunction

  function automatic real trim_shift(logic [4:0] code);
    trim_shift = (real'(code[0]) - real'(TRIM_MID[0])) * trim_weight[0]
               + (real'(code[1]) - real'(TRIM_MID[1])) * trim_weight[1]
               + (real'(code[2]) - real'(TRIM_MID[2])) * trim_weight[2]
               + (real'(code[3]) - real'(TRIM_MID[3])) * trim_weight[3]
               + (real'(code[4]) - real'(TRIM_MID[4])) * trim_weight[4];
  endfunction

  function automatic real trial(logic [7:0] bits);
    trial = (bits[0] ? weight[0] : 0.0) + (bits[1] ? weight[1] : 0.0) + (bits[2] ? weight[2] : 0.0)
          + (bits[3] ? weight[3] : 0.0) + (bits[4] ? weight[4] : 0.0) + (bits[5] ? weight[5] : 0.0)
          + (bits[6] ? weight[6] : 0.0) + (bits[7] ? weight[7] : 0.0);
  endfunction

  // Offset drift is a plane in temperature and supply through the three
  // measured points, the first of them the trim point.
  function automatic real offset_at(real at_temp, real at_vdd);
    real temp1, vdd1, temp2, vdd2, change1, change2, determinant, per_degree, per_volt;
    temp1 = offset_temp[1] - offset_temp[0];
    vdd1 = offset_vdd[1] - offset_vdd[0];
    temp2 = offset_temp[2] - offset_temp[0];
    vdd2 = offset_vdd[2] - offset_vdd[0];
    change1 = offset_point[1] - offset_point[0];
    change2 = offset_point[2] - offset_point[0];
    determinant = temp1 * vdd2 - temp2 * vdd1;
    if (determinant == 0.0) $fatal(1, "model: the three offset points do not span temperature and supply");
    per_degree = (change1 * vdd2 - change2 * vdd1) / determinant;
    per_volt = (temp1 * change2 - temp2 * change1) / determinant;
    offset_at = offset_point[0] + per_degree * (at_temp - offset_temp[0]) + per_volt * (at_vdd - offset_vdd[0]);
  endfunction

  function automatic real normal_draw();
    normal_draw = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // LOADING
  function automatic string name_of(int index);
    case (index)
      0: name_of = "vref";
      1, 2, 3, 4, 5, 6, 7, 8: name_of = $sformatf("weight_b%0d", index - 1);
      9: name_of = "attenuation";
      10, 13, 16: name_of = $sformatf("offset%0d", (index - 10) / 3);
      11, 14, 17: name_of = $sformatf("offset%0d_temp", (index - 10) / 3);
      12, 15, 18: name_of = $sformatf("offset%0d_vdd", (index - 10) / 3);
      19, 20, 21, 22, 23: name_of = $sformatf("trim_w%0d", index - 19);
      24, 25, 26, 27, 28: name_of = $sformatf("gain_up%0d", index - 24);
      29, 30, 31, 32, 33: name_of = $sformatf("gain_down%0d", index - 29);
      34: name_of = "vref_error";
      35: name_of = "bow";
      36: name_of = "noise_rms";
      37: name_of = "temp";
      38: name_of = "vdd";
      39: name_of = "seed";
      default: name_of = "";
    endcase
  endfunction

  task automatic assign_value(int index, real value);
    case (index)
      0: vref = value;
      1, 2, 3, 4, 5, 6, 7, 8: weight[index - 1] = value;
      9: attenuation = value;
      10: offset_point[0] = value;
      11: offset_temp[0] = value;
      12: offset_vdd[0] = value;
      13: offset_point[1] = value;
      14: offset_temp[1] = value;
      15: offset_vdd[1] = value;
      16: offset_point[2] = value;
      17: offset_temp[2] = value;
      18: offset_vdd[2] = value;
      19, 20, 21, 22, 23: trim_weight[index - 19] = value;
      24, 25, 26, 27, 28: up_weight[index - 24] = value;
      29, 30, 31, 32, 33: down_weight[index - 29] = value;
      34: vref_error = value;
      35: bow = value;
      36: noise_rms = value;
      37: temp = value;
      38: vdd = value;
      39: seed = int'(value);
    endcase
  endtask

  task automatic load(string path);
    int file, found, index;
    string name;
    real value;
    bit given [NAMES];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found == -1) break;
      if (found != 2) $fatal(1, "model: garbled line in %s after %s", path, name);
      index = -1;
      for (int candidate = 0; candidate < NAMES; candidate++)
        if (name_of(candidate) == name) index = candidate;
      if (index < 0) $fatal(1, "model: unknown parameter %s in %s", name, path);
      if (given[index]) $fatal(1, "model: %s given twice in %s", name, path);
      given[index] = 1'b1;
      assign_value(index, value);
    end
    $fclose(file);
    for (int index = 0; index < NAMES; index++)
      if (!given[index]) $fatal(1, "model: %s missing from %s", name_of(index), path);
    if (!(attenuation > 0.0 && attenuation <= 1.0)) $fatal(1, "model: attenuation %g is not a capacitor ratio", attenuation);
    if (noise_rms < 0.0) $fatal(1, "model: negative noise");
    for (int group = 0; group < 5; group++)
      if (up_weight[group] < 0.0 || down_weight[group] > 0.0)
        $fatal(1, "model: gain group %0d has the wrong sign, up %g, down %g", group, up_weight[group], down_weight[group]);
    if (!(vref_error > -0.1 && vref_error < 0.1)) $fatal(1, "model: reference error %g is not a small fraction", vref_error);
  endtask

  initial begin
    string path;
    cmp = 1'b0;
    if (!$value$plusargs("model=%s", path)) $fatal(1, "model: no +model=PATH");
    load(path);
    offset = offset_at(temp, vdd);
  end

  // SAMPLING
  // The top plate opens on the falling edge of sample and holds the mux's input.
  // A selected top-plate group samples it beside the array and a held-plate
  // group opposite, so the held input scales by one plus their weights. The
  // bow has its ends at 0 V and at the bench's VREF.
  always @(negedge sample) begin
    real level, share;
    // Icarus 13 reads $isunknown of a concatenation as 1, so each vector is tested alone.
    if ($isunknown(gain_up) || $isunknown(gain_down))
      $fatal(1, "model: gain selection %b %b unknown at the sampling instant", gain_up, gain_down);
    for (int group = 0; group < 5; group++)
      if ((gain_up[group] && up_weight[group] == 0.0) || (gain_down[group] && down_weight[group] == 0.0))
        $fatal(1, "model: gain group %0d selected with no weight", group);
    level = test ? vtest : vin;
    share = level / vref;
    held = (level + 4.0 * bow * share * (1.0 - share)) * (1.0 + gain_shift(gain_up, gain_down));
  end

  // DECISION
  // The top plate sits at VCM + (VDAC - vin) x attenuation, and the comparator
  // keeps the bit (cmp = 1) when it is below the held plate. The DAC and the
  // trim bank both swing the true reference.
  always @(posedge cmp_clk) begin
    real residue, comparator_in, scale;
    scale = 1.0 + vref_error;
    residue = attenuation * (scale * trial(dac) - held);
    comparator_in = residue + attenuation * (offset + scale * trim_shift(tdrv)) + noise_rms * normal_draw();
    #(RESOLVE) cmp = comparator_in < 0.0;
  end

endmodule
