// Clocked comparator: decides on the falling clock edge with its offset and delay.
`timescale 1ns/1ps

module comparator_model
  import model_parameters::*;
(
    input  logic clk,
    input  real  out,          // V
    input  real  threshold,    // V
    output logic decision
);

  // Offset against the threshold level, between the two measured levels
  function automatic real offset(input real level);
    return COMPARATOR_OFFSET_LOW + (level - COMPARATOR_LEVEL_LOW) *
           (COMPARATOR_OFFSET_HIGH - COMPARATOR_OFFSET_LOW) / (COMPARATOR_LEVEL_HIGH - COMPARATOR_LEVEL_LOW);
  endfunction

  initial decision = 1'b0;

  // The integrator moves OUT at the same edge, so the input is read 1 ps later.
  always @(negedge clk) begin
    logic high;
    #0.001;
    high = out > threshold + offset(threshold);
    decision <= #(COMPARATOR_DELAY * 1e9 - 0.001) high;
  end

endmodule
