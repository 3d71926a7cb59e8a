// Real-number model of the Birch-sieve macro around its own sequencer and decoders.
`timescale 1ns/1ps

module birch_sieve_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [3:0]  ROW,
    input  logic [3:0]  COL,
    input  logic        ROW_DIS,
    input  logic        COL_DIS,
    input  logic [2:0]  STEP,
    input  logic [3:0]  TRIM,
    input  logic [1:0]  TIMEOUT,
    input  logic        REF,
    input  real         VTH,          // V, from the bench
    output logic [15:0] COUNT,
    output logic [1:0]  COND,
    output logic        TIMED_OUT,
    output logic        REFERENCE,
    output logic        DONE
);

  logic [15:0] row_sel;
  logic [15:0] col_sel;
  logic [15:0] clamp_sel;
  logic [7:0]  step_sel;
  logic [3:0]  trim_q;
  logic        ref_bus_sel;
  logic        rst_int;
  logic        cmp;
  real         bus_current;         // A, leaving BUS
  real         bus_level;           // V
  real         out;                 // V

  // LOGIC
  birch_sieve_logic logic_core (
      .CLK           (CLK),
      .RST_N         (RST_N),
      .ROW           (ROW),
      .COL           (COL),
      .ROW_DIS       (ROW_DIS),
      .COL_DIS       (COL_DIS),
      .STEP          (STEP),
      .TRIM          (TRIM),
      .TIMEOUT       (TIMEOUT),
      .REF           (REF),
      .CMP           (cmp),
      .ROW_SEL       (row_sel),
      .COL_SEL       (col_sel),
      .CLAMP_SEL     (clamp_sel),
      .STEP_SEL      (step_sel),
      .TRIM_Q        (trim_q),
      .REF_BUS_SEL   (ref_bus_sel),
      .RST_INT       (rst_int),
      .COUNT         (COUNT),
      .COND          (COND),
      .TIMED_OUT     (TIMED_OUT),
      .REFERENCE     (REFERENCE),
      .DONE          (DONE)
  );

  // ANALOG BLOCKS
  array_model array (
      .row_sel     (row_sel),
      .col_sel     (col_sel),
      .clamp_sel   (clamp_sel),
      .step_sel    (step_sel),
      .ref_bus_sel (ref_bus_sel),
      .bus_level   (bus_level),
      .bus_current (bus_current)
  );

  integrator_model integrator (
      .clk         (CLK),
      .reset       (rst_int),
      .trim        (trim_q),
      .step_sel    (step_sel),
      .bus_current (bus_current),
      .bus_level   (bus_level),
      .out         (out)
  );

  comparator_model comparator (
      .clk       (CLK),
      .out       (out),
      .threshold (VTH),
      .decision  (cmp)
  );

endmodule
