`timescale 1ns / 1ps

// lade_cal with the short timing of the transistor-level benches, behind one
// input and one output vector for d_cosim. Every length is in clocks and is
// set per build in mk/logic.mk.
module lade_logic_top #(
    parameter int SETTLE = 64,
    parameter int WINDOW = 70,
    parameter int RELEASE_WAIT = 64
) (
    input  wire [3:0] ins,   // {clk, rst_n, pulse_p, pulse_n}
    output wire [8:0] outs   // {init, short, trim[5:0], done}
);

  lade_cal #(
      .SETTLE(SETTLE),
      .WINDOW0(WINDOW),
      .WINDOW1(WINDOW),
      .WINDOW2(WINDOW),
      .WINDOW3(WINDOW),
      .WINDOW4(WINDOW),
      .HP_WAIT(RELEASE_WAIT),
      .FINAL_WINDOW(WINDOW),
      .SHORT_WAIT(RELEASE_WAIT)
  ) calibration (
      .clk(ins[3]),
      .rst_n(ins[2]),
      .pulse_p(ins[1]),
      .pulse_n(ins[0]),
      .init(outs[8]),
      .short(outs[7]),
      .trim(outs[6:1]),
      .done(outs[0])
  );

endmodule
