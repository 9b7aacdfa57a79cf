// Clock gate of the PIERT logic, kept as one AND gate through synthesis.

(* keep_hierarchy *)
module piert_clock_gate (
    input  logic clk,
    input  logic enable,   // changes only while clk is low
    output logic gated
);

  assign gated = clk & enable;

endmodule
