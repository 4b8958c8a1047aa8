`timescale 1ns / 1ps

// Reset test of lade_cal from unknown inputs, with clk and both pulse streams running.
module tb_reset #(
    parameter bit SHORT        = 0,
    parameter int SETTLE       = 8,
    parameter int WINDOW       = 20,
    parameter int RELEASE_WAIT = 32,
    parameter int CYCLES       = 600,
    parameter int SEED         = 1
);

  localparam realtime CLOCK_PERIOD = 250.0;
  localparam realtime PULSE_WIDTH = 50.0;
  localparam realtime PULSE_SPACING = 760.0;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       pulse_p = 1'bx;
  logic       pulse_n = 1'bx;
  logic [8:0] outs;  // {init, short, trim[5:0], done}

  if (SHORT) begin : short_build
    lade_logic_top #(
        .SETTLE(SETTLE),
        .WINDOW(WINDOW),
        .RELEASE_WAIT(RELEASE_WAIT)
    ) logic_top (
        .ins ({clk, rst_n, pulse_p, pulse_n}),
        .outs(outs)
    );
  end else begin : default_build
    lade_cal calibration (
        .clk    (clk),
        .rst_n  (rst_n),
        .pulse_p(pulse_p),
        .pulse_n(pulse_n),
        .init   (outs[8]),
        .short  (outs[7]),
        .trim   (outs[6:1]),
        .done   (outs[0])
    );
  end

  // checks
  // Every output bit is counted at the release edge, at every falling clk edge
  // after it, and at every change of the outputs in between.
  bit released = 0;
  int unknown_bits = 0;
  int checks = 0;
  int clocks_after_release = 0;
  int done_at = -1;

  function automatic void check(input string where);
    int found;
    found = 0;
    foreach (outs[bit_index]) if ($isunknown(outs[bit_index])) found++;
    checks++;
    unknown_bits += found;
    if (found != 0 && unknown_bits == found)
      $display("first unknown output at %0t (%s): init %b short %b trim %b done %b",
               $realtime, where, outs[8], outs[7], outs[6:1], outs[0]);
  endfunction

  always @(outs) if (released) check("output change");

  always @(negedge clk) begin
    if (released) begin
      clocks_after_release++;
      check("clock");
      if (done_at < 0 && outs[0] === 1'b1) done_at = clocks_after_release;
    end
  end

  // clk
  initial begin
    #(1000.0);
    forever begin
      clk = 1'b0;
      #(CLOCK_PERIOD / 2);
      clk = 1'b1;
      #(CLOCK_PERIOD / 2);
    end
  end

  // Pulse streams at different mean rates, on no common grid with clk, each
  // pulse at least 750 ns after the last. A fixed linear congruential sequence
  // gives the gaps, so every simulator sees the same streams.
  function automatic int unsigned next_state(input int unsigned state);
    return state * 32'd1103515245 + 32'd12345;
  endfunction

  function automatic realtime gap(input int unsigned state, input int unsigned spread_ps);
    return PULSE_SPACING - PULSE_WIDTH + 0.001 * ((state >> 8) % spread_ps);
  endfunction

  int unsigned state_p = SEED;
  int unsigned state_n = SEED * 7 + 3;

  initial begin
    #(1041.3);
    forever begin
      pulse_p = 1'b1;
      #(PULSE_WIDTH);
      pulse_p = 1'b0;
      state_p = next_state(state_p);
      #(gap(state_p, 400000));
    end
  end

  initial begin
    #(1313.7);
    forever begin
      pulse_n = 1'b1;
      #(PULSE_WIDTH);
      pulse_n = 1'b0;
      state_n = next_state(state_n);
      #(gap(state_n, 520000));
    end
  end

  // reset, released off the clock's edges
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #(1000.0 + 4 * CLOCK_PERIOD);
    rst_n = 1'b0;
    #(10 * CLOCK_PERIOD + 37.3);
    rst_n = 1'b1;
    released = 1;
    check("release edge");
    #0.001;
    check("release edge");
    wait (clocks_after_release == CYCLES);
    $display("result unknown_bits %0d checks %0d done_at %0d", unknown_bits, checks, done_at);
    $finish;
  end

  // bound on the simulation
  initial begin
    #(1000.0 + (CYCLES + 40) * CLOCK_PERIOD);
    $display("result timed out after %0d clocks", clocks_after_release);
    $finish;
  end

endmodule
