// Tester for the real-number model: reads a list of detector reads and prints each count.
`timescale 1ns/1ps

module model_reads;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  row = '0;
  logic [3:0]  col = '0;
  logic        row_dis = 1'b1;
  logic        col_dis = 1'b1;
  logic [2:0]  step = 3'd5;
  logic [3:0]  trim = 4'd8;
  logic [1:0]  timeout = 2'd0;
  real         vth = 0.95;
  wire  [15:0] count;
  wire  [1:0]  cond;
  wire         timed_out;
  wire         done;

  birch_sieve_model model (
      .CLK       (clk),
      .RST_N     (rst_n),
      .ROW       (row),
      .COL       (col),
      .ROW_DIS   (row_dis),
      .COL_DIS   (col_dis),
      .STEP      (step),
      .TRIM      (trim),
      .TIMEOUT   (timeout),
      .REF       (1'b0),
      .VTH       (vth),
      .COUNT     (count),
      .COND      (cond),
      .TIMED_OUT (timed_out),
      .REFERENCE (),
      .DONE      (done)
  );

  // 1 MHZ CLOCK
  always #500 clk = ~clk;

  // Waits for DONE, bounded by two of the longest measurements
  task automatic wait_done(input int read);
    int cycles;
    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
      if (cycles > 70000) begin
        $display("error: read %0d gave no DONE", read);
        $fatal(1);
      end
    end while (done !== 1'b1);
    #1;
  endtask

  // READS
  // Each line: pixel, its current (A), step, trim code, timeout code and condition (1 to 4). Every
  // other detector carries the neighbour current. The first DONE after the pins change is dropped,
  // as the test software does.
  initial begin
    string path;
    int    file;
    int    pixel;
    int    last_pixel;
    real   current;
    real   neighbour;
    int    step_code;
    int    trim_code;
    int    timeout_code;
    int    condition;
    int    read;

    if (!$value$plusargs("reads=%s", path)) begin
      $display("error: no +reads=FILE");
      $fatal(1);
    end
    if (!$value$plusargs("neighbour=%f", neighbour))
      neighbour = 100e-12;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $fatal(1);
    end
    for (int index = 0; index < 256; index++)
      model.array.detector_current[index] = neighbour;
    -> model.array.changed;

    #2200 rst_n = 1'b1;
    read = 0;
    last_pixel = 0;
    while ($fscanf(file, "%d %f %d %d %d %d\n", pixel, current, step_code, trim_code, timeout_code, condition) == 6) begin
      if (pixel < 0 || pixel > 255 || condition < 1 || condition > 4) begin
        $display("error: read %0d is not a valid read", read);
        $fatal(1);
      end

      // pins 300 ns after a rising edge, away from both clock edges
      @(posedge clk);
      #300;
      model.array.detector_current[last_pixel] = neighbour;
      model.array.detector_current[pixel] = current;
      -> model.array.changed;
      last_pixel = pixel;
      row        = pixel / 16;
      col        = pixel % 16;
      row_dis    = condition < 3;
      col_dis    = condition == 1 || condition == 3;
      step       = step_code;
      trim       = trim_code;
      timeout    = timeout_code;
      vth        = 0.70 + 0.05 * step_code;

      wait_done(read);
      wait_done(read);
      if (cond != {~row_dis, ~col_dis}) begin
        $display("error: read %0d reported condition %0d", read, cond + 1);
        $fatal(1);
      end
      $display("read %0d pixel %0d condition %0d count %0d timed_out %0d", read, pixel, condition, count, timed_out);
      read++;
    end
    $fclose(file);
    $display("reads = %0d", read);
    $finish(0);
  end

endmodule
