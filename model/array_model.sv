// Current into the integrator from the switch array, detectors and reference sink, per select state.
`timescale 1ns/1ps

module array_model
  import model_parameters::*;
  import step_index::*;
(
    input  logic [15:0] row_sel,
    input  logic [15:0] col_sel,
    input  logic [15:0] clamp_sel,
    input  logic [7:0]  step_sel,
    input  logic        ref_bus_sel,    // reference sink on BUS
    input  real         bus_level,      // V
    output real         bus_current     // A, leaving BUS
);

  localparam real DETECTOR_SATURATION = 10e-15;  // A, the bench detector's diode

  real  detector_current [0:255];      // A, each source, row-major; the testbench sets them
  event changed;                       // raised by the testbench after it sets a current

  initial
    for (int pixel = 0; pixel < 256; pixel++)
      detector_current[pixel] = 100e-12;

  // FLOATING PIXEL
  // A pixel whose row switch is off settles where its detector current and its own diode balance.
  // Currents outside the measured 1 pA to 200 pA take the nearest end, because a dark pixel (0 A)
  // would otherwise give a logarithm of zero and a current of NaN into BUS.
  function automatic real floating_level(input int step, input real current);
    real position;
    int  index;
    if (current < pixel_current(0))
      current = pixel_current(0);
    if (current > pixel_current(PIXEL_POINTS - 1))
      current = pixel_current(PIXEL_POINTS - 1);
    index = 0;
    while (index < PIXEL_POINTS - 2 && current > pixel_current(index + 1))
      index++;
    position = $ln(current / pixel_current(index)) /
               $ln(pixel_current(index + 1) / pixel_current(index));
    return pixel_level(step, index) + position * (pixel_level(step, index + 1) - pixel_level(step, index));
  endfunction

  // Off row switch from the column line into a floating pixel at the given level
  function automatic real row_switch_leakage(input int step, input real level);
    real position;
    int  index;
    index = 0;
    while (index < PIXEL_POINTS - 2 && level < pixel_level(step, index + 1))
      index++;
    position = (level - pixel_level(step, index)) / (pixel_level(step, index + 1) - pixel_level(step, index));
    return row_leakage(step, index) + position * (row_leakage(step, index + 1) - row_leakage(step, index));
  endfunction

  // CURRENT INTO BUS
  // I1 = I3 = n L_c, I2 = (n-1) L_c + J + (n-1) L_r + L_r,sel, I4 = (n-1) L_c + J + (n-1) L_r + P + I_D,
  // with P the selected pixel node's own leakage once its switch is on; the integrator's own leakage is
  // common to every condition. A reference read is I1 plus the sink's I_ref. The sum is redone only when
  // a select or a detector changes; the selected detector's diode follows the bus level.
  real leakage;                        // A, every path but the selected detectors
  real sources;                        // A, sources of the selected detectors
  int  selected;

  always @(row_sel, col_sel, clamp_sel, step_sel, changed) begin
    int step;
    step     = step_of(step_sel);
    leakage  = INTEGRATOR_LEAKAGE;
    sources  = 0.0;
    selected = 0;
    for (int column = 0; column < 16; column++) begin
      if (!col_sel[column]) begin
        leakage += column_leakage(step);
        continue;
      end
      leakage += line_leakage(step);
      for (int row = 0; row < 16; row++) begin
        real current;
        current = detector_current[16 * row + column];
        if (row_sel[row]) begin
          sources  += current;
          selected += 1;
          leakage  += pixel_leakage(step);
        end else
          leakage += row_switch_leakage(step, floating_level(step, current));
      end
    end
  end

  // Reference sink
  real sink;                           // A, while the sink is on BUS

  always @(ref_bus_sel)
    sink = ref_bus_sel === 1'b1 ? REFERENCE_CURRENT : 0.0;

  // Selected detector: its source and its diode at the bias the bus gives it
  always @(leakage, sources, selected, sink, bus_level)
    bus_current = leakage + sources + sink +
                  selected * DETECTOR_SATURATION * (1.0 - $exp(-(bus_level - DETCOM_LEVEL) / THERMAL_VOLTAGE));

endmodule
