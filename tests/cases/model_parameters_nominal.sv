// Design values of the model's parameters, for the logic bench: no leakage, no offset, ideal taps.
`timescale 1ns/1ps

package model_parameters;

  localparam real TEMPERATURE           = 27.0;       // C
  localparam real THERMAL_VOLTAGE       = 0.025865;   // V
  localparam real CF_CODE0              = 50e-15;     // F
  localparam real CF_BIT0               = 2e-15;
  localparam real CF_BIT1               = 4e-15;
  localparam real CF_BIT2               = 8e-15;
  localparam real CF_BIT3               = 16e-15;
  localparam real OTA_OFFSET            = 0.0;        // V
  localparam real OTA_GAIN              = 2750.0;
  localparam real DETCOM_LEVEL          = 0.40;       // V
  localparam real COMPARATOR_LEVEL_LOW  = 0.75;       // V
  localparam real COMPARATOR_LEVEL_HIGH = 0.95;
  localparam real COMPARATOR_OFFSET_LOW = 0.0;
  localparam real COMPARATOR_OFFSET_HIGH = 0.0;
  localparam real COMPARATOR_DELAY      = 20e-9;      // s
  localparam real INTEGRATOR_LEAKAGE    = 0.0;        // A
  localparam real REFERENCE_CURRENT     = 1e-6 / 8192; // A, IREF/8192
  localparam int  PIXEL_POINTS          = 8;

  function automatic real step_level(input int step);
    return 0.40 + 0.05 * step;
  endfunction

  function automatic real pedestal_charge(input int step);
    return 0.0;
  endfunction

  function automatic real column_leakage(input int step);
    return 0.0;
  endfunction

  function automatic real line_leakage(input int step);
    return 0.0;
  endfunction

  function automatic real pixel_leakage(input int step);
    return 0.0;
  endfunction

  function automatic real pixel_current(input int index);
    case (index)
      0: return 1e-12;
      1: return 2e-12;
      2: return 5e-12;
      3: return 1e-11;
      4: return 2e-11;
      5: return 5e-11;
      6: return 1e-10;
      7: return 2e-10;
      default: return 0.0;
    endcase
  endfunction

  // The detector's diode alone, DETCOM - Vt ln(1 + I / 10 fA)
  function automatic real pixel_level(input int step, input int index);
    case (index)
      0: return 0.280630;
      1: return 0.262830;
      2: return 0.239207;
      3: return 0.221305;
      4: return 0.203390;
      5: return 0.179698;
      6: return 0.161772;
      7: return 0.143845;
      default: return 0.0;
    endcase
  endfunction

  function automatic real row_leakage(input int step, input int index);
    return 0.0;
  endfunction

endpackage
