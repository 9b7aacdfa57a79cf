// Codes of the SAR logic around the analog model at a list of input levels, one conversion each.
`timescale 1ns / 1ps

module tb_levels;

  `include "model_bench.svh"

  localparam int LEVEL_LIMIT = 1024;

  // LEVELS
  real levels [LEVEL_LIMIT];
  int  count = 0;

  task automatic read_levels(string path);
    int file, found;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tb_levels: cannot open %s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%f\n", value);
      if (found == -1) break;
      if (found != 1) $fatal(1, "tb_levels: garbled line %0d in %s", count + 1, path);
      if (count == LEVEL_LIMIT) $fatal(1, "tb_levels: more than %0d levels in %s", LEVEL_LIMIT, path);
      levels[count] = value;
      count++;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "tb_levels: no levels in %s", path);
  endtask

  // CONVERSIONS
  // The level moves half a cycle after each sampling instant, so each
  // conversion holds the next level from the list.
  int converted = 0;

  always @(negedge sample) if (rst_n) #(HALF) vin = (sampled < count) ? levels[sampled] : 0.0;

  always @(posedge done) if (sampled > 0 && converted < count) begin
    $display("level %0d %.9f code %0d", converted, levels[converted], data);
    converted++;
  end

  // A sequencer that stops converting ends the run after two spare conversions.
  int cycles = 0;
  always @(posedge clk) begin
    cycles++;
    if (count > 0 && cycles > 12 * (count + 3)) $fatal(1, "tb_levels: %0d of %0d levels converted", converted, count);
  end

  initial begin
    string path;
    int trim_code, gain_code;

    if (!$value$plusargs("levels=%s", path)) $fatal(1, "tb_levels: no +levels=PATH");
    read_trim("tb_levels", trim_code);
    read_gain("tb_levels", gain_code);
    read_levels(path);
    vin = levels[0];

    #(4 * HALF) rst_n = 1'b1;
    wait (converted == count);
    $display("tb_levels summary: levels %0d trim %0d gain %0d", count, trim_code, gain_code);
    $finish;
  end

endmodule
