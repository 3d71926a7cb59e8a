// Bias step from the one-hot step select.
`timescale 1ns/1ps

package step_index;

  function automatic int step_of(input logic [7:0] step_sel);
    step_of = 0;
    for (int step = 0; step < 8; step++)
      if (step_sel[step])
        step_of = step;
  endfunction

endpackage
