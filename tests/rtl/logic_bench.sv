// Self-checking bench of the sequencer and decoders around the real-number model.
`timescale 1ns/1ps

module logic_bench;

  typedef struct packed {
    logic [3:0] row;
    logic [3:0] col;
    logic       row_dis;
    logic       col_dis;
    logic [2:0] step;
    logic [3:0] trim;
    logic [1:0] timeout;
    logic       reference;
  } pins_t;

  typedef struct packed {
    logic [15:0] count;
    logic [1:0]  cond;
    logic        timed_out;
    logic        reference;
  } result_t;

  typedef enum int {SYNCHRONIZER, LATCHING, SELECT_OFF, RESET, INTEGRATING, DONE_CYCLE} phase_t;
  typedef enum int {WAITING, SELECTS_OFF, SELECTS_ON} select_mode_t;

  localparam int PINS = 9;                      // eight pins and RST_N
  localparam int PRINT_LIMIT = 200;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  row = '0;
  logic [3:0]  col = '0;
  logic        row_dis = 1'b1;
  logic        col_dis = 1'b1;
  logic [2:0]  step = '0;
  logic [3:0]  trim = '0;
  logic [1:0]  timeout = '0;
  logic        ref_pin = 1'b0;
  real         vth = 0.70;
  wire  [15:0] count;
  wire  [1:0]  cond;
  wire         timed_out;
  wire         reference;
  wire         done;

  // Under Icarus 13, $isunknown of a concatenation of these nets inside a function reported unknown
  // bits that were not there, so the results are joined once here.
  wire  [19:0] result_bus = {count, cond, timed_out, reference};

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
      .REF       (ref_pin),
      .VTH       (vth),
      .COUNT     (count),
      .COND      (cond),
      .TIMED_OUT (timed_out),
      .REFERENCE (reference),
      .DONE      (done)
  );

  // 1 MHZ CLOCK
  always #500 clk = ~clk;

  // FAILURES
  int failures = 0;
  bit checking = 1'b0;

  function automatic void fail(input string reason);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("FAIL %0d ns: %s", $time, reason);
    else if (failures == PRINT_LIMIT + 1)
      $display("further failures are counted but not printed");
  endfunction

  // DETECTOR CURRENTS
  real current [0:255];                         // A, copy of the model's sources

  task automatic set_current(input int row_index, input int col_index, input real amps);
    current[16 * row_index + col_index] = amps;
    model.array.detector_current[16 * row_index + col_index] = amps;
    -> model.array.changed;
  endtask

  function automatic real feedback_capacitance(input logic [3:0] code);
    return 50e-15 + 2e-15 * code;
  endfunction

  // Current that takes OUT up 0.3 V in the given number of cycles
  function automatic real current_for(input logic [3:0] code, input real cycles);
    return feedback_capacitance(code) * 0.30 / (cycles * 1e-6);
  endfunction

  // EXPECTED RESULT
  function automatic int limit_of(input logic [1:0] code);
    case (code)
      2'd0:    return 64;
      2'd1:    return 1024;
      2'd2:    return 8192;
      default: return 32768;
    endcase
  endfunction

  // A reference read has every select off whatever the pins, so the sink adds to condition 1's leakage.
  function automatic real reference_amps(input logic [2:0] step);
    return model_parameters::REFERENCE_CURRENT + model_parameters::INTEGRATOR_LEAKAGE +
           16 * model_parameters::column_leakage(step);
  endfunction

  // The comparator decides on falling edges, so a ramp that crosses VTH after T cycles counts T
  // rounded to the nearest integer. Every current below keeps T well away from a half cycle.
  function automatic result_t expected(input pins_t p);
    result_t result;
    real     amps;
    real     cycles;
    int      limit;
    limit            = limit_of(p.timeout);
    result.cond      = p.reference ? 2'd0 : {~p.row_dis, ~p.col_dis};
    result.count     = limit;
    result.timed_out = 1'b1;
    result.reference = p.reference;
    if (p.reference)
      amps = reference_amps(p.step);
    else
      amps = (p.row_dis || p.col_dis) ? 0.0 : current[16 * p.row + p.col];
    if (amps > 0.0) begin
      cycles = feedback_capacitance(p.trim) * 0.30 / amps / 1e-6;
      if (cycles + 0.5 < limit) begin
        result.count     = $rtoi(cycles + 0.5);
        result.timed_out = 1'b0;
      end
    end
    return result;
  endfunction

  // Latch, select-off cycle, 16 reset cycles and the count, with room to spare
  function automatic int duration(input pins_t p);
    result_t result;
    result = expected(p);
    return result.count + 24;
  endfunction

  function automatic string describe(input pins_t p);
    return $sformatf("ROW %0d COL %0d ROW_DIS %0d COL_DIS %0d STEP %0d TRIM %0d TIMEOUT %0d REF %0d",
                     p.row, p.col, p.row_dis, p.col_dis, p.step, p.trim, p.timeout, p.reference);
  endfunction

  // SPECIFIED PIN REGISTER AND LATCH
  // The latch edges are taken from the sequencer, and everything the selects should show is derived
  // here from the pins that the bench drove.
  int unsigned  edge_index = 0;
  pins_t        sampled;
  pins_t        latched;
  select_mode_t mode = WAITING;
  int           held = 0;                       // edges since the selects were applied
  logic [15:0]  deselected = '0;                // COL_SEL just before the latch edge
  logic         done_before = 1'b0;
  bit           unknown_results = 1'b0;
  bit           unknown_controls = 1'b0;

  always @(posedge clk) begin
    logic        latching;
    logic        applying;
    logic [15:0] col_sel;
    logic [15:0] clamp_sel;
    latching  = model.logic_core.rst_n === 1'b1 && model.logic_core.start === 1'b1;
    applying  = model.logic_core.rst_n === 1'b1 && model.logic_core.apply === 1'b1;
    col_sel   = model.logic_core.COL_SEL;
    clamp_sel = model.logic_core.CLAMP_SEL;
    edge_index++;

    if (latching) begin
      latched    = sampled;
      deselected = col_sel;
      mode       = SELECTS_OFF;
    end else if (applying) begin
      mode = SELECTS_ON;
      held = 0;
    end else begin
      if (checking && mode == SELECTS_OFF)
        fail("every select stayed off for more than one cycle");
      if (mode == SELECTS_ON)
        held++;
    end
    sampled <= {row, col, row_dis, col_dis, step, trim, timeout, ref_pin};

    #1;
    if (checking)
      check_outputs();

    // A column switch and its clamp that move in opposite directions at one edge can overlap by
    // skew, so that is failed as well.
    if (checking)
      for (int column = 0; column < 16; column++)
        if (col_sel[column] != model.logic_core.COL_SEL[column] &&
            clamp_sel[column] != model.logic_core.CLAMP_SEL[column] &&
            model.logic_core.COL_SEL[column] != model.logic_core.CLAMP_SEL[column])
          fail($sformatf("column %0d switch and clamp changed in opposite directions at one edge",
                         column));
  end

  function automatic logic [15:0] decode(input logic [3:0] address, input logic disabled);
    return disabled ? 16'd0 : 16'd1 << address;
  endfunction

  function automatic void check_outputs();
    logic [15:0] row_sel;
    logic [15:0] col_sel;
    logic [15:0] clamp_sel;
    logic [7:0]  step_sel;
    logic [3:0]  trim_q;
    logic        rst_int;
    logic        ref_bus_sel;
    logic        sink_on_bus;
    row_sel       = model.logic_core.ROW_SEL;
    col_sel       = model.logic_core.COL_SEL;
    clamp_sel     = model.logic_core.CLAMP_SEL;
    step_sel      = model.logic_core.STEP_SEL;
    trim_q        = model.logic_core.TRIM_Q;
    rst_int       = model.logic_core.RST_INT;
    ref_bus_sel   = model.logic_core.REF_BUS_SEL;

    // Unknown outputs
    if ($isunknown(result_bus) || $isunknown(done)) begin
      if (!unknown_results)
        fail($sformatf("unknown result output: COUNT %b COND %b TIMED_OUT %b REFERENCE %b DONE %b",
                       count, cond, timed_out, reference, done));
      unknown_results = 1'b1;
    end else
      unknown_results = 1'b0;
    if ($isunknown(row_sel) || $isunknown(col_sel) || $isunknown(clamp_sel) || $isunknown(step_sel) ||
        $isunknown(trim_q) || $isunknown(rst_int) || $isunknown(ref_bus_sel)) begin
      if (!unknown_controls)
        fail("unknown select, trim, sink or reset output of the logic");
      unknown_controls = 1'b1;
    end else
      unknown_controls = 1'b0;

    // DONE strobe
    if (done === 1'b1 && done_before === 1'b1)
      fail("DONE high for more than one cycle");
    done_before = done;

    // Reference sink on BUS from the applying edge of a reference read to the next latch
    sink_on_bus = mode == SELECTS_ON && latched.reference;
    if (ref_bus_sel !== sink_on_bus) begin
      if (mode == WAITING)
        fail($sformatf("REF_BUS_SEL %b before the first measurement", ref_bus_sel));
      else
        fail($sformatf("REF_BUS_SEL %b with the selects %s, for %s", ref_bus_sel,
                       mode == SELECTS_ON ? "on" : "off", describe(latched)));
    end

    case (mode)
      WAITING: begin
        if (done !== 1'b0)
          fail("DONE before the first measurement after reset");
        if (row_sel !== 16'd0 || col_sel !== 16'd0)
          fail($sformatf("selects on before the first measurement: ROW_SEL %h COL_SEL %h",
                         row_sel, col_sel));
        if (clamp_sel !== ~col_sel)
          fail($sformatf("CLAMP_SEL %h before the first measurement, expected %h", clamp_sel, ~col_sel));
        if (rst_int !== 1'b1)
          fail("integrator reset open before the first measurement");
      end
      SELECTS_OFF: begin
        if (row_sel !== 16'd0 || col_sel !== 16'd0)
          fail($sformatf("selects on in the select-off cycle: ROW_SEL %h COL_SEL %h", row_sel, col_sel));
        if (clamp_sel !== (~deselected & ~decode(latched.col, latched.col_dis || latched.reference)))
          fail($sformatf("CLAMP_SEL %h in the select-off cycle after COL_SEL %h, for %s", clamp_sel,
                         deselected, describe(latched)));
        if (rst_int !== 1'b1)
          fail("integrator reset open in the select-off cycle");
      end
      SELECTS_ON: begin
        if (row_sel !== decode(latched.row, latched.row_dis || latched.reference))
          fail($sformatf("ROW_SEL %h for %s", row_sel, describe(latched)));
        if (col_sel !== decode(latched.col, latched.col_dis || latched.reference))
          fail($sformatf("COL_SEL %h for %s", col_sel, describe(latched)));
        if (clamp_sel !== ~col_sel)
          fail($sformatf("CLAMP_SEL %h with COL_SEL %h", clamp_sel, col_sel));
        if (rst_int !== (held < 16))
          fail($sformatf("RST_INT %b %0d cycles after the selects were applied", rst_int, held));
      end
    endcase
    if (mode != WAITING) begin
      if (step_sel !== 8'd1 << latched.step)
        fail($sformatf("STEP_SEL %h for %s", step_sel, describe(latched)));
      if (trim_q !== latched.trim)
        fail($sformatf("TRIM_Q %0d for %s", trim_q, describe(latched)));
    end
  endfunction

  // COLUMN AND CLAMP OVERLAP
  // Both registers move in one time step, so the pair is read 1 ps after either changes.
  always @(model.logic_core.COL_SEL, model.logic_core.CLAMP_SEL) begin
    #0.001;
    if (checking && |(model.logic_core.COL_SEL & model.logic_core.CLAMP_SEL))
      fail($sformatf("column switch and clamp on together: COL_SEL %h CLAMP_SEL %h",
                     model.logic_core.COL_SEL, model.logic_core.CLAMP_SEL));
  end

  // RESET STATE
  always @(negedge rst_n) begin
    mode = WAITING;
    #1;
    if (checking && (done !== 1'b0 || reference !== 1'b0 || model.logic_core.ROW_SEL !== 16'd0 ||
                     model.logic_core.COL_SEL !== 16'd0 || model.logic_core.CLAMP_SEL !== 16'hffff ||
                     model.logic_core.RST_INT !== 1'b1 || model.logic_core.REF_BUS_SEL !== 1'b0))
      fail($sformatf({"RST_N low left DONE %b REFERENCE %b ROW_SEL %h COL_SEL %h CLAMP_SEL %h ",
                      "RST_INT %b REF_BUS_SEL %b"}, done, reference,
                     model.logic_core.ROW_SEL, model.logic_core.COL_SEL, model.logic_core.CLAMP_SEL,
                     model.logic_core.RST_INT, model.logic_core.REF_BUS_SEL));
  end

  // STIMULUS
  int unsigned release_edge;

  task automatic drive(input pins_t p);
    {row, col, row_dis, col_dis, step, trim, timeout, ref_pin} = p;
    vth = 0.70 + 0.05 * p.step;
  endtask

  // Pins and VTH change a quarter cycle after a rising edge, away from both clock edges.
  task automatic restart(input pins_t p);
    @(posedge clk);
    #250;
    rst_n = 1'b0;
    drive(p);
    repeat (2) @(posedge clk);
    #250;
    rst_n = 1'b1;
    release_edge = edge_index;
    checking = 1'b1;
  endtask

  task automatic next_done(input int bound, output result_t result, output int at_edge);
    at_edge = -1;
    for (int cycle = 0; cycle < bound && at_edge < 0; cycle++) begin
      @(posedge clk);
      #2;
      if (done === 1'b1) begin
        result  = result_bus;
        at_edge = edge_index;
      end
    end
  endtask

  function automatic void check_result(input result_t got, input pins_t p, input string where);
    result_t want;
    want = expected(p);
    if (got.cond !== want.cond)
      fail($sformatf("%s: COND %0d, expected %0d", where, got.cond, want.cond));
    if (got.count !== want.count)
      fail($sformatf("%s: COUNT %0d, expected %0d", where, got.count, want.count));
    if (got.timed_out !== want.timed_out)
      fail($sformatf("%s: TIMED_OUT %b, expected %b", where, got.timed_out, want.timed_out));
    if (got.reference !== want.reference)
      fail($sformatf("%s: REFERENCE %b, expected %b", where, got.reference, want.reference));
  endfunction

  // After a change, a result cannot come sooner than a latch, the select-off cycle, 16 reset cycles
  // and the count. Back to back, the next latch can fall before the previous DONE, so 16 cycles and
  // the count are the least between two results.
  function automatic void check_fresh(input int at_edge, input int from_edge, input int overhead,
                                      input pins_t p, input string where);
    result_t want;
    want = expected(p);
    if (at_edge - from_edge < overhead + want.count)
      fail($sformatf("%s: DONE %0d cycles after it, too soon for a whole measurement",
                     where, at_edge - from_edge));
  endfunction

  // Reset, then the given number of results from the free-running sequencer
  task automatic measure(input pins_t p, input int results, input string name);
    result_t got;
    int      at_edge;
    int      previous;
    string   where;
    restart(p);
    previous = release_edge;
    for (int index = 0; index < results; index++) begin
      where = $sformatf("%s, %s, result %0d", name, describe(p), index + 1);
      next_done(duration(p) + 8, got, at_edge);
      if (at_edge < 0) begin
        fail($sformatf("%s: no DONE", where));
        return;
      end
      check_result(got, p, where);
      check_fresh(at_edge, previous, index == 0 ? 18 : 16, p, where);
      previous = at_edge;
    end
  endtask

  // PIN CHANGES
  int covered [PINS][6];                        // runs by pin and phase_t
  string pin_names [PINS] = '{"ROW", "COL", "ROW_DIS", "COL_DIS", "STEP", "TRIM", "TIMEOUT", "REF",
                              "RST_N"};

  function automatic string phase_name(input phase_t phase);
    case (phase)
      SYNCHRONIZER: return "the reset synchronizer";
      LATCHING:     return "the latching cycle";
      SELECT_OFF:   return "the select-off cycle";
      RESET:        return "the integrator reset";
      INTEGRATING:  return "integration";
      default:      return "the DONE cycle";
    endcase
  endfunction

  function automatic phase_t phase_now();
    if (model.logic_core.rst_n !== 1'b1)
      return SYNCHRONIZER;
    if (done === 1'b1)
      return DONE_CYCLE;
    if (model.logic_core.start === 1'b1)
      return LATCHING;
    if (model.logic_core.apply === 1'b1)
      return SELECT_OFF;
    if (model.logic_core.RST_INT === 1'b1)
      return RESET;
    return INTEGRATING;
  endfunction

  // Pins change from a to b some cycles after a reset, or RST_N pulses low for 80 ns (pin RST_N,
  // where b equals a). Results up to the edge that samples the change belong to a, and the first
  // result after it must be a whole new measurement of b. The change comes 100 ns before a rising
  // edge, so the phase is read when the comparator decision of the cycle has settled.
  task automatic change_run(input int pin, input pins_t a, input pins_t b, input int offset);
    result_t got;
    int      change_edge;
    int      deadline;
    phase_t  phase;
    string   where;
    bit      found;

    restart(a);
    repeat (offset + 1) @(posedge clk);
    #890;
    phase = phase_now();
    covered[pin][phase]++;
    #10;
    if (pin_names[pin] == "RST_N") begin
      rst_n = 1'b0;
      #80 rst_n = 1'b1;
    end else
      drive(b);
    change_edge = edge_index + 1;
    where = $sformatf("%s changed %0d cycles after the reset release, in %s", pin_names[pin], offset,
                      phase_name(phase));

    deadline = change_edge + duration(b) + 8;
    found    = 1'b0;
    while (!found && edge_index < deadline) begin
      @(posedge clk);
      #2;
      if (done === 1'b1) begin
        got = result_bus;
        if (edge_index <= change_edge)
          check_result(got, a, {where, ", result before the change"});
        else begin
          check_result(got, b, where);
          check_fresh(edge_index, change_edge, 18, b, where);
          found = 1'b1;
        end
      end
    end
    if (!found)
      fail($sformatf("%s: no DONE", where));
  endtask

  // Every offset from the reset release to past the end of the second measurement
  task automatic sweep(input int pin, input pins_t a, input pins_t b);
    for (int offset = 0; offset <= 2 * duration(a) + 4; offset++)
      change_run(pin, a, b, offset);
  endtask

  // SEQUENCE
  pins_t base;
  pins_t other;
  pins_t p;

  initial begin
    #10;
    for (int pixel = 0; pixel < 256; pixel++)
      current[pixel] = model.array.detector_current[pixel];

    // Pixels of the pin sweeps, with counts 20, 40, 10 and 100 at TRIM 8
    set_current(5, 9, 1e-9);
    set_current(6, 9, 0.5e-9);
    set_current(5, 10, 2e-9);
    set_current(7, 3, current_for(8, 100));

    // Address walks along row 13 and column 14, each pixel its own count
    for (int index = 0; index < 16; index++) begin
      set_current(13, index, current_for(8, 12 + 3 * 13 + 2 * index));
      set_current(index, 14, current_for(8, 12 + 3 * index + 2 * 14));
    end

    // Counts either side of the shortest timeout
    set_current(11, 1, current_for(8, 63));
    set_current(11, 2, current_for(8, 70));

    base = {4'd5, 4'd9, 1'b0, 1'b0, 3'd2, 4'd8, 2'd0, 1'b0}; // ROW 5, COL 9, STEP 2, TRIM 8

    // CONDITIONS
    for (int condition = 1; condition <= 4; condition++) begin
      p = base;
      p.row_dis = condition < 3;
      p.col_dis = condition == 1 || condition == 3;
      measure(p, 2, $sformatf("condition %0d", condition));
    end

    // TIMEOUT CODES
    // Condition 4 with no current at the selected pixel. The source is restored afterwards, because a
    // floating pixel with no current has no level in the model.
    set_current(2, 12, 0.0);
    for (int code = 0; code < 4; code++) begin
      p = base;
      p.row     = 4'd2;
      p.col     = 4'd12;
      p.timeout = code;
      measure(p, code == 0 ? 2 : 1, $sformatf("no current, timeout code %0d", code));
    end
    set_current(2, 12, 100e-12);

    // KNOWN COUNTS
    p = base;
    p.row     = 4'd3;
    p.col     = 4'd4;
    p.step    = 3'd3;
    p.timeout = 2'd1;
    measure(p, 1, "100 pA at code 8");
    p = base;
    p.row = 4'd11;
    p.col = 4'd1;
    measure(p, 1, "count one below the timeout");
    p.col = 4'd2;
    measure(p, 1, "current too small for the timeout");

    // TRIM AND STEP
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      p = base;
      p.trim = 4'd1 << bit_index;
      measure(p, 1, "single trim bit");
    end
    p = base;
    p.trim = 4'd0;
    measure(p, 1, "trim code 0");
    p.trim = 4'd15;
    measure(p, 1, "trim code 15");
    for (int code = 0; code < 8; code++) begin
      p = base;
      p.step = code;
      measure(p, 1, "step");
    end

    // REFERENCE READS
    // Every select is off whatever the address and the disables, and the sink alone counts 162 at
    // TRIM 8 and 123 at TRIM 0. At the shortest timeout the read times out.
    for (int condition = 1; condition <= 4; condition++) begin
      p = base;
      p.reference = 1'b1;
      p.timeout   = 2'd1;
      p.row_dis   = condition < 3;
      p.col_dis   = condition == 1 || condition == 3;
      measure(p, 2, $sformatf("reference read, disables of condition %0d", condition));
    end
    p = base;
    p.reference = 1'b1;
    p.timeout   = 2'd1;
    p.trim      = 4'd0;
    measure(p, 1, "reference read at trim code 0");
    p.trim = 4'd8;
    p.step = 3'd6;
    p.row  = 4'd7;
    p.col  = 4'd3;
    measure(p, 1, "reference read at step 6");
    p = base;
    p.reference = 1'b1;
    measure(p, 2, "reference read at the shortest timeout");

    // ADDRESS WALKS
    for (int index = 0; index < 16; index++) begin
      p = base;
      p.timeout = 2'd1;
      p.row = 4'd13;
      p.col = index;
      measure(p, 1, "columns of row 13");
      p.row = index;
      p.col = 4'd14;
      measure(p, 1, "rows of column 14");
    end

    // PIN CHANGES IN EVERY PHASE
    other = base;
    other.row = 4'd6;
    sweep(0, base, other);
    other = base;
    other.col = 4'd10;
    sweep(1, base, other);
    other = base;
    other.row_dis = 1'b1;
    sweep(2, base, other);
    other = base;
    other.col_dis = 1'b1;
    sweep(3, base, other);
    other = base;
    other.step = 3'd5;
    sweep(4, base, other);
    other = base;
    other.trim = 4'd0;
    sweep(5, base, other);
    p = base;
    p.row = 4'd7;
    p.col = 4'd3;
    other = p;
    other.timeout = 2'd1;
    sweep(6, p, other);
    p = base;
    p.timeout = 2'd1;
    other = p;
    other.reference = 1'b1;
    sweep(7, p, other);
    sweep(7, other, p);
    sweep(8, base, base);
    sweep(8, other, other);

    // PHASE COVERAGE
    for (int pin = 0; pin < PINS; pin++) begin
      $display({"%-8s changes: synchronizer %0d, latching %0d, select-off %0d, reset %0d, ",
                "integration %0d, DONE %0d"}, pin_names[pin], covered[pin][SYNCHRONIZER],
               covered[pin][LATCHING], covered[pin][SELECT_OFF], covered[pin][RESET],
               covered[pin][INTEGRATING], covered[pin][DONE_CYCLE]);
      for (int phase = SYNCHRONIZER; phase <= DONE_CYCLE; phase++)
        if (covered[pin][phase] == 0)
          fail($sformatf("no change of %s fell in %s", pin_names[pin], phase_name(phase_t'(phase))));
    end

    $display("failures = %0d", failures);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #2e9;
    fail("bench did not finish in 2 s of simulated time");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
