// Vector wrapper of the logic for ngspice d_cosim with Icarus.
`timescale 1ns/1ps

// Hidden from synthesis so that read_slang elaborates birch_sieve_logic as
// the only top instead of folding it into this wrapper.
`ifndef SYNTHESIS

// d_cosim joins the ports in declaration order and takes each port's highest
// bit first. The Icarus shim carries a port in one 32-bit word, so the
// outputs are split into three ports of 32 bits or fewer.
module birch_sieve_cosim (
    // node   input            node    output
    // 0      CLK              0-15    ROW_SEL[15:0]
    // 1      RST_N            16-31   COL_SEL[15:0]
    // 2-5    ROW[3:0]         32-47   CLAMP_SEL[15:0]
    // 6-9    COL[3:0]         48-55   STEP_SEL[7:0]
    // 10     ROW_DIS          56-59   TRIM_Q[3:0]
    // 11     COL_DIS          60      RST_INT
    // 12-14  STEP[2:0]        61-76   COUNT[15:0]
    // 15-18  TRIM[3:0]        77-78   COND[1:0]
    // 19-20  TIMEOUT[1:0]     79      TIMED_OUT
    // 21     CMP              80      DONE
    input  wire [21:0] din,
    output wire [31:0] selects,
    output wire [28:0] controls,
    output wire [19:0] results
);

  birch_sieve_logic logic_core (
      .CLK       (din[21]),
      .RST_N     (din[20]),
      .ROW       (din[19:16]),
      .COL       (din[15:12]),
      .ROW_DIS   (din[11]),
      .COL_DIS   (din[10]),
      .STEP      (din[9:7]),
      .TRIM      (din[6:3]),
      .TIMEOUT   (din[2:1]),
      .CMP       (din[0]),
      .ROW_SEL   (selects[31:16]),
      .COL_SEL   (selects[15:0]),
      .CLAMP_SEL (controls[28:13]),
      .STEP_SEL  (controls[12:5]),
      .TRIM_Q    (controls[4:1]),
      .RST_INT   (controls[0]),
      .COUNT     (results[19:4]),
      .COND      (results[3:2]),
      .TIMED_OUT (results[1]),
      .DONE      (results[0])
  );

endmodule

`endif
