`timescale 1ns / 1ps

// lade_cal with the short timing of the transistor-level benches, behind one
// input and one output vector for d_cosim.
module lade_logic_top (
    input  wire [3:0] ins,   // {clk, rst_n, pulse_p, pulse_n}
    output wire [8:0] outs   // {init, short, trim[5:0], done}
);

  lade_cal #(
      .SETTLE(64),
      .WINDOW0(70),
      .WINDOW1(70),
      .WINDOW2(70),
      .WINDOW3(70),
      .WINDOW4(70),
      .FINAL_WINDOW(70),
      .INIT_WAIT(64),
      .SHORT_WAIT(64)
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
