// Reset test of the logic that counts output bits left unknown.
`timescale 1ns/1ps

module reset_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  row;
  logic [3:0]  col;
  logic        row_dis;
  logic        col_dis;
  logic [2:0]  step;
  logic [3:0]  trim;
  logic [1:0]  timeout;
  logic        ref_pin;
  logic        cmp = 1'b0;
  wire  [15:0] row_sel;
  wire  [15:0] col_sel;
  wire  [15:0] clamp_sel;
  wire  [7:0]  step_sel;
  wire  [3:0]  trim_q;
  wire         ref_bus_sel;
  wire         rst_int;
  wire  [15:0] count;
  wire  [1:0]  cond;
  wire         timed_out;
  wire         reference;
  wire         done;

  wire  [82:0] outputs = {row_sel, col_sel, clamp_sel, step_sel, trim_q, ref_bus_sel,
                          rst_int, count, cond, timed_out, reference, done};
  logic [82:0] unknown = '0;     // output bits seen as X or Z
  logic        checking = 1'b0;
  int          seed = 1;
  int          total;

  birch_sieve_logic dut (
      .CLK           (clk),
      .RST_N         (rst_n),
      .ROW           (row),
      .COL           (col),
      .ROW_DIS       (row_dis),
      .COL_DIS       (col_dis),
      .STEP          (step),
      .TRIM          (trim),
      .TIMEOUT       (timeout),
      .REF           (ref_pin),
      .CMP           (cmp),
      .ROW_SEL       (row_sel),
      .COL_SEL       (col_sel),
      .CLAMP_SEL     (clamp_sel),
      .STEP_SEL      (step_sel),
      .TRIM_Q        (trim_q),
      .REF_BUS_SEL   (ref_bus_sel),
      .RST_INT       (rst_int),
      .COUNT         (count),
      .COND          (cond),
      .TIMED_OUT     (timed_out),
      .REFERENCE     (reference),
      .DONE          (done)
  );

  // CLOCK AND CHECKER
  always #500 clk = ~clk;

  always #50
    if (checking)
      for (int i = 0; i < $bits(outputs); i++)
        if ($isunknown(outputs[i]))
          unknown[i] = 1'b1;

  // PIN STIMULUS
  task automatic random_pins;
    {row, col, row_dis, col_dis, step, trim, ref_pin} = $random(seed);
    timeout = 2'd0;
  endtask

  // Comparator decisions change shortly after a rising edge.
  always @(posedge clk) begin
    #20;
    cmp = ($random(seed) & 63) == 0;
    if (($random(seed) & 127) == 0)
      random_pins();
  end

  // SEQUENCE
  initial begin
    random_pins();

    #100 rst_n = 1'b0;
    #10 checking = 1'b1;
    repeat (8) @(posedge clk);

    #300 rst_n = 1'b1;
    repeat (2000) @(posedge clk);

    #130 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #270 rst_n = 1'b1;
    repeat (500) @(posedge clk);

    total = 0;
    for (int i = 0; i < $bits(outputs); i++)
      total += unknown[i];
    $display("unknown_outputs = %0d", total);
    if (total > 0)
      $fatal(0);
    $finish(0);
  end

endmodule
