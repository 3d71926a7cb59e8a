// Registered row, column, clamp, step and reference sink selects.
`timescale 1ns/1ps

module select_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        apply,
    input  logic [3:0]  col,          // sampled pin, latched at start
    input  logic        col_dis,
    input  logic        reference,
    input  logic [2:0]  step,
    input  logic [3:0]  row_q,
    input  logic [3:0]  col_q,
    input  logic        row_dis_q,
    input  logic        col_dis_q,
    input  logic        reference_q,
    output logic [15:0] row_sel,
    output logic [15:0] col_sel,
    output logic [15:0] clamp_sel,
    output logic [7:0]  step_sel,
    output logic        ref_bus_sel    // reference sink onto BUS, else onto VCLAMP
);

  logic [15:0] next_col;
  logic [15:0] row_decode;
  logic [15:0] col_decode;

  // ADDRESS DECODE
  // A reference read selects no pixel, so REF disables both addresses.
  assign next_col   = {15'd0, ~(col_dis | reference)} << col;
  assign row_decode = {15'd0, ~(row_dis_q | reference_q)} << row_q;
  assign col_decode = {15'd0, ~(col_dis_q | reference_q)} << col_q;

  // SELECT REGISTERS
  // At a latch edge the clamp stays off for the column that is being
  // deselected and turns off for the one that comes next, so a column switch
  // and its clamp never change in opposite directions at the same edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      row_sel       <= '0;
      col_sel       <= '0;
      clamp_sel     <= '1;
      step_sel      <= 8'd1;
      ref_bus_sel   <= 1'b0;
    end else if (start) begin
      row_sel       <= '0;
      col_sel       <= '0;
      clamp_sel     <= ~col_sel & ~next_col;
      step_sel      <= 8'd1 << step;
      ref_bus_sel   <= 1'b0;
    end else if (apply) begin
      row_sel       <= row_decode;
      col_sel       <= col_decode;
      clamp_sel     <= ~col_decode;
      ref_bus_sel   <= reference_q;
    end

endmodule
