// Sequencer and decoders of the Birch-sieve macro.
`timescale 1ns/1ps

module birch_sieve_logic (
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
    input  logic        CMP,
    output logic [15:0] ROW_SEL,
    output logic [15:0] COL_SEL,
    output logic [15:0] CLAMP_SEL,
    output logic [7:0]  STEP_SEL,
    output logic [3:0]  TRIM_Q,
    output logic        REF_BUS_SEL,
    output logic        RST_INT,
    output logic [15:0] COUNT,
    output logic [1:0]  COND,
    output logic        TIMED_OUT,
    output logic        REFERENCE,
    output logic        DONE
);

  logic [1:0] reset_sync;
  logic       rst_n;
  logic [3:0] row;
  logic [3:0] col;
  logic       row_dis;
  logic       col_dis;
  logic [2:0] step;
  logic [3:0] trim;
  logic [1:0] timeout;
  logic       reference;
  logic       start;
  logic       apply;
  logic [3:0] row_q;
  logic [3:0] col_q;
  logic       row_dis_q;
  logic       col_dis_q;
  logic       reference_q;

  // RESET SYNCHRONIZER
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // PIN REGISTER
  // The tester drives these pins with no relation to CLK. Sampling them once
  // keeps every state and select flop acting on the same value.
  always_ff @(posedge CLK)
    {row, col, row_dis, col_dis, step, trim, timeout, reference} <=
        {ROW, COL, ROW_DIS, COL_DIS, STEP, TRIM, TIMEOUT, REF};

  // SEQUENCER
  sequencer sequencer (
      .clk            (CLK),
      .rst_n          (rst_n),
      .row            (row),
      .col            (col),
      .row_dis        (row_dis),
      .col_dis        (col_dis),
      .step           (step),
      .trim           (trim),
      .timeout        (timeout),
      .reference      (reference),
      .cmp            (CMP),
      .start          (start),
      .apply          (apply),
      .row_q          (row_q),
      .col_q          (col_q),
      .row_dis_q      (row_dis_q),
      .col_dis_q      (col_dis_q),
      .reference_q    (reference_q),
      .trim_q         (TRIM_Q),
      .rst_int        (RST_INT),
      .count          (COUNT),
      .cond           (COND),
      .timed_out      (TIMED_OUT),
      .reference_read (REFERENCE),
      .done           (DONE)
  );

  // DECODERS
  select_decoder select_decoder (
      .clk           (CLK),
      .rst_n         (rst_n),
      .start         (start),
      .apply         (apply),
      .col           (col),
      .col_dis       (col_dis),
      .reference     (reference),
      .step          (step),
      .row_q         (row_q),
      .col_q         (col_q),
      .row_dis_q     (row_dis_q),
      .col_dis_q     (col_dis_q),
      .reference_q   (reference_q),
      .row_sel       (ROW_SEL),
      .col_sel       (COL_SEL),
      .clamp_sel     (CLAMP_SEL),
      .step_sel      (STEP_SEL),
      .ref_bus_sel   (REF_BUS_SEL)
  );

endmodule
