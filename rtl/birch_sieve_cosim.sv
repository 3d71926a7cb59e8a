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
    // 11     COL_DIS          60      REF_BUS_SEL
    // 12-14  STEP[2:0]        61      RST_INT
    // 15-18  TRIM[3:0]        62-77   COUNT[15:0]
    // 19-20  TIMEOUT[1:0]     78-79   COND[1:0]
    // 21     REF              80      TIMED_OUT
    // 22     CMP              81      REFERENCE
    //                         82      DONE
    input  wire [22:0] din,
    output wire [31:0] selects,
    output wire [29:0] controls,
    output wire [20:0] results
);

  birch_sieve_logic logic_core (
      .CLK           (din[22]),
      .RST_N         (din[21]),
      .ROW           (din[20:17]),
      .COL           (din[16:13]),
      .ROW_DIS       (din[12]),
      .COL_DIS       (din[11]),
      .STEP          (din[10:8]),
      .TRIM          (din[7:4]),
      .TIMEOUT       (din[3:2]),
      .REF           (din[1]),
      .CMP           (din[0]),
      .ROW_SEL       (selects[31:16]),
      .COL_SEL       (selects[15:0]),
      .CLAMP_SEL     (controls[29:14]),
      .STEP_SEL      (controls[13:6]),
      .TRIM_Q        (controls[5:2]),
      .REF_BUS_SEL   (controls[1]),
      .RST_INT       (controls[0]),
      .COUNT         (results[20:5]),
      .COND          (results[4:3]),
      .TIMED_OUT     (results[2]),
      .REFERENCE     (results[1]),
      .DONE          (results[0])
  );

endmodule

`endif
