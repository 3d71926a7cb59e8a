// Integrator: OUT rises by the bus current over Cf(code) while the reset is open.
`timescale 1ns/1ps

module integrator_model
  import model_parameters::*;
  import step_index::*;
(
    input  logic       clk,
    input  logic       reset,
    input  logic [3:0] trim,
    input  logic [7:0] step_sel,
    input  real        bus_current,    // A, leaving BUS
    output real        bus_level,      // V
    output real        out             // V
);

  real     held_current;
  real     start_level;
  logic    integrating;
  realtime last;

  function automatic real feedback_capacitance(input logic [3:0] code);
    return CF_CODE0 + code[0] * CF_BIT0 + code[1] * CF_BIT1 + code[2] * CF_BIT2 + code[3] * CF_BIT3;
  endfunction

  // Reset level: the step tap plus the OTA's offset
  function automatic real reset_level(input logic [7:0] select);
    return step_level(step_of(select)) + OTA_OFFSET;
  endfunction

  initial begin
    out          = 0.0;
    bus_level    = 0.0;
    start_level  = 0.0;
    held_current = 0.0;
    integrating  = 1'b0;
    last         = 0.0;
  end

  // Cf, reset level and pedestal follow the latched code and step
  real capacitance;
  real level;
  real pedestal;

  always @(trim, step_sel) begin
    capacitance = feedback_capacitance(trim);
    level       = reset_level(step_sel);
    pedestal    = pedestal_charge(step_of(step_sel)) / capacitance;
  end

  // Cf is the effective capacitance of a ramp, so the finite gain's share of the slope is in it.
  // The gain still moves BUS, and with it the selected detector's bias.
  always @(posedge clk, negedge clk, reset, capacitance, level, bus_current) begin
    if (reset)
      out = level;

    // reset release: the switch's charge lands on BUS and moves OUT by its share of Cf
    else if (!integrating)
      out = level + pedestal;

    else
      out += held_current * ($realtime - last) * 1e-9 / capacitance;

    if (reset || !integrating)
      start_level = out;
    bus_level    = level - (out - start_level) / OTA_GAIN;
    integrating  = !reset;
    held_current = bus_current;
    last         = $realtime;
  end

endmodule
