// Measurement sequencer: pin latch, integrator reset and count to threshold.
`timescale 1ns/1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  row,
    input  logic [3:0]  col,
    input  logic        row_dis,
    input  logic        col_dis,
    input  logic [2:0]  step,
    input  logic [3:0]  trim,
    input  logic [1:0]  timeout,
    input  logic        reference,
    input  logic        cmp,
    output logic        start,         // pins are latched at this edge
    output logic        apply,         // selects are applied at this edge
    output logic [3:0]  row_q,
    output logic [3:0]  col_q,
    output logic        row_dis_q,
    output logic        col_dis_q,
    output logic        reference_q,
    output logic [3:0]  trim_q,
    output logic        rst_int,
    output logic [15:0] count,
    output logic [1:0]  cond,
    output logic        timed_out,
    output logic        reference_read,
    output logic        done
);

  typedef enum logic [1:0] {
    IDLE,
    SELECT_OFF,
    RESET,
    INTEGRATE
  } state_t;

  state_t      state;
  logic [2:0]  step_q;
  logic [1:0]  timeout_q;
  logic [15:0] cycles;
  logic [15:0] limit;
  logic        changed;
  logic        hit;
  logic        expired;
  logic        finish;
  logic        pending;
  logic        pending_hit;

  // TIMEOUT CODE
  always_comb
    case (timeout_q)
      2'd0:    limit = 16'd64;
      2'd1:    limit = 16'd1024;
      2'd2:    limit = 16'd8192;
      default: limit = 16'd32768;
    endcase

  // PHASE EVENTS
  assign changed = state != IDLE &&
                   {row, col, row_dis, col_dis, step, trim, timeout, reference} !=
                   {row_q, col_q, row_dis_q, col_dis_q, step_q, trim_q, timeout_q, reference_q};
  assign hit     = state == INTEGRATE && cmp;
  assign expired = state == INTEGRATE && !cmp && cycles + 17'd1 >= {1'b0, limit};
  assign finish  = !changed && (hit || expired);
  assign start   = state == IDLE || changed || finish;
  assign apply   = state == SELECT_OFF && !changed;

  // STATE AND COUNTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      row_q       <= '0;
      col_q       <= '0;
      row_dis_q   <= 1'b0;
      col_dis_q   <= 1'b0;
      reference_q <= 1'b0;
      step_q      <= '0;
      trim_q      <= '0;
      timeout_q   <= '0;
      cycles      <= '0;
      rst_int     <= 1'b1;
    end else if (start) begin
      state       <= SELECT_OFF;
      row_q       <= row;
      col_q       <= col;
      row_dis_q   <= row_dis;
      col_dis_q   <= col_dis;
      reference_q <= reference;
      step_q      <= step;
      trim_q      <= trim;
      timeout_q   <= timeout;
      rst_int     <= 1'b1;
    end else if (apply) begin
      state  <= RESET;
      cycles <= '0;
    end else if (state == RESET) begin
      if (cycles[3:0] == 4'd15) begin
        state   <= INTEGRATE;
        cycles  <= '0;
        rst_int <= 1'b0;
      end else
        cycles <= cycles + 16'd1;
    end else if (state == INTEGRATE)
      cycles <= cycles + 16'd1;

  // RESULT
  // A hit at edge n after the reset opened was decided by the comparator on
  // the falling edge before it, after n - 1/2 cycles of integration, so the
  // counter value before the increment (n - 1) is the count. The
  // result is published one edge after the finish, because a pin change
  // sampled at the finishing edge must still withdraw it. A reference read
  // has every select off, so it reports condition 1 whatever the disables.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pending        <= 1'b0;
      pending_hit    <= 1'b0;
      count          <= '0;
      cond           <= '0;
      timed_out      <= 1'b0;
      reference_read <= 1'b0;
      done           <= 1'b0;
    end else begin
      pending <= finish;
      done    <= pending && !changed;
      if (finish)
        pending_hit <= hit;
      if (pending && !changed) begin
        count          <= pending_hit ? cycles : limit;
        cond           <= reference_q ? 2'b00 : {~row_dis_q, ~col_dis_q};
        timed_out      <= !pending_hit;
        reference_read <= reference_q;
      end
    end

endmodule
