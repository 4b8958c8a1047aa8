`timescale 1ns / 1ps

// Self-check of lade_cal against behavioural pulse streams whose rate
// difference follows the trim code: f_p - f_n = slope * (trim - offset).
module tb_lade_cal;

  localparam int SETTLE = 16;
  localparam int WINDOW0 = 100;
  localparam int WINDOW1 = 200;
  localparam int WINDOW2 = 400;
  localparam int WINDOW3 = 800;
  localparam int WINDOW4 = 1000;
  localparam int FINAL_WINDOW = 3000;
  // unequal waits, so swapped waits are caught
  localparam int INIT_WAIT = 8;
  localparam int SHORT_WAIT = 12;

  localparam real CLOCK_NS = 250.0;
  localparam real CENTRE_HZ = 1.0e6;
  localparam real PULSE_NS = 50.0;
  localparam int SEARCH_CLOCKS = SETTLE + WINDOW0 + WINDOW1 + WINDOW2 + WINDOW3 + WINDOW4
                                 + 2 * FINAL_WINDOW;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pulse_p = 1'b0;
  logic pulse_n = 1'b0;
  logic init, short, done;
  logic [5:0] trim;

  lade_cal #(
      .SETTLE(SETTLE),
      .WINDOW0(WINDOW0),
      .WINDOW1(WINDOW1),
      .WINDOW2(WINDOW2),
      .WINDOW3(WINDOW3),
      .WINDOW4(WINDOW4),
      .FINAL_WINDOW(FINAL_WINDOW),
      .INIT_WAIT(INIT_WAIT),
      .SHORT_WAIT(SHORT_WAIT)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .pulse_p(pulse_p),
      .pulse_n(pulse_n),
      .init(init),
      .short(short),
      .trim(trim),
      .done(done)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // behavioural converter
  real slope_hz = 4.0e3;
  real offset_code = 32.0;
  real phase_n = 0.0;
  bit streams_on = 1'b0;

  function automatic real period_ns(input bit positive);
    real half_difference;
    half_difference = 0.5 * slope_hz * (real'(trim) - offset_code);
    return 1.0e9 / (positive ? CENTRE_HZ + half_difference : CENTRE_HZ - half_difference);
  endfunction

  initial forever begin
    wait (streams_on);
    while (streams_on) begin
      pulse_p = 1'b1;
      #(PULSE_NS);
      pulse_p = 1'b0;
      #(period_ns(1'b1) - PULSE_NS);
    end
  end

  initial forever begin
    wait (streams_on);
    #(phase_n * period_ns(1'b0));
    while (streams_on) begin
      pulse_n = 1'b1;
      #(PULSE_NS);
      pulse_n = 1'b0;
      #(period_ns(1'b0) - PULSE_NS);
    end
  end

  // monitors
  int passed = 0;
  int failed = 0;
  bit watching = 1'b0;
  int unknown_outputs;
  realtime release_time, first_move_time, init_fall_time, short_fall_time, done_rise_time;
  bit moved, trim_after_init;
  realtime chosen_time;
  int last_direction;
  logic [5:0] previous_trim;

  always @(posedge clk) begin
    if (watching && ^{init, short, trim, done} === 1'bx) unknown_outputs++;
  end

  always @(trim) begin
    if (watching && rst_n) begin
      if (!moved) first_move_time = $realtime;
      moved = 1'b1;
      if (!init) trim_after_init = 1'b1;
      if ($realtime < chosen_time && previous_trim !== 6'bx)
        last_direction = (trim > previous_trim) ? 1 : -1;
    end
    previous_trim = trim;
  end

  always @(negedge init) if (watching && rst_n) init_fall_time = $realtime;
  always @(negedge short) if (watching && rst_n) short_fall_time = $realtime;
  always @(posedge done) if (watching && rst_n) done_rise_time = $realtime;

  task automatic check(input string name, input bit condition, input string detail);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic int clamp_code(input int code);
    return (code < 0) ? 0 : ((code > 63) ? 63 : code);
  endfunction

  function automatic bit reset_values();
    return init === 1'b1 && short === 1'b1 && trim === 6'd32 && done === 1'b0;
  endfunction

  // One calibration from reset. The kept code must be the best or the
  // next-best code for the offset, and the release must follow the order
  // init, INIT_WAIT clocks, short, SHORT_WAIT clocks, done.
  task automatic run_case(input string name, input real offset, input real slope,
                          input real phase, input bit reset_midway);
    int low, high, chosen, neighbour, expected_neighbour;
    bit timed_out;

    streams_on = 1'b0;
    #(5000);
    rst_n = 1'b0;
    offset_code = offset;
    slope_hz = slope;
    phase_n = phase;
    unknown_outputs = 0;
    moved = 1'b0;
    trim_after_init = 1'b0;
    init_fall_time = 0;
    short_fall_time = 0;
    done_rise_time = 0;
    #(3.3 * CLOCK_NS);
    check({name, " reset"}, reset_values(), "outputs not at reset values with rst_n low");

    watching = 1'b1;
    streams_on = 1'b1;
    #(1.7 * CLOCK_NS);
    rst_n = 1'b1;
    release_time = $realtime;

    if (reset_midway) begin
      #((SETTLE + WINDOW0 + WINDOW1 + 50) * CLOCK_NS);
      rst_n = 1'b0;
      #1;
      check({name, " async reset"}, reset_values(), "rst_n did not reset the outputs at once");
      #(2.4 * CLOCK_NS);
      moved = 1'b0;
      rst_n = 1'b1;
      release_time = $realtime;
    end

    // The chosen code is read in the middle of the first final window and the
    // neighbour in the middle of the second. Search windows overrun by at most
    // a few microseconds, far less than half a final window.
    last_direction = 0;
    chosen_time = release_time + (SEARCH_CLOCKS - 1.5 * FINAL_WINDOW) * CLOCK_NS + 10.0e3;

    // settling: trim stays at 32 until the first window has closed
    #((SETTLE + 1) * CLOCK_NS);
    check({name, " settle"}, trim === 6'd32 && init === 1'b1 && short === 1'b1 && done === 1'b0,
          $sformatf("trim %0d init %b short %b done %b after SETTLE", trim, init, short, done));

    #(chosen_time - $realtime);
    chosen = trim;
    #(FINAL_WINDOW * CLOCK_NS);
    neighbour = trim;
    expected_neighbour = clamp_code(chosen + ((last_direction < 0) ? -1 : 1));
    check({name, " neighbour"}, neighbour == expected_neighbour,
          $sformatf("tried %0d after %0d, expected %0d", neighbour, chosen, expected_neighbour));

    timed_out = 1'b1;
    for (int i = 0; i < 2 * SEARCH_CLOCKS; i++) begin
      @(posedge clk);
      if (done === 1'b1) begin
        timed_out = 1'b0;
        break;
      end
    end
    check({name, " done"}, !timed_out, "done never rose");

    if (moved) begin
      check({name, " first move"},
            first_move_time - release_time >= (SETTLE + WINDOW0) * CLOCK_NS,
            $sformatf("trim moved %0.1f us after release", (first_move_time - release_time) / 1e3));
    end

    check({name, " order"},
          init_fall_time > 0 && short_fall_time > init_fall_time && done_rise_time > short_fall_time,
          $sformatf("init %0.2f us, short %0.2f us, done %0.2f us", init_fall_time / 1e3,
                    short_fall_time / 1e3, done_rise_time / 1e3));
    check({name, " init wait"},
          $rtoi((short_fall_time - init_fall_time) / CLOCK_NS + 0.5) == INIT_WAIT,
          $sformatf("short fell %0.1f clocks after init", (short_fall_time - init_fall_time) / CLOCK_NS));
    check({name, " short wait"},
          $rtoi((done_rise_time - short_fall_time) / CLOCK_NS + 0.5) == SHORT_WAIT,
          $sformatf("done rose %0.1f clocks after short", (done_rise_time - short_fall_time) / CLOCK_NS));
    check({name, " search before release"},
          init_fall_time - release_time >= SEARCH_CLOCKS * CLOCK_NS,
          $sformatf("init fell %0.1f us after release", (init_fall_time - release_time) / 1e3));
    check({name, " trim frozen"}, !trim_after_init, "trim changed after init fell");

    low = clamp_code($floor(offset));
    high = clamp_code($ceil(offset));
    if (low == high) begin
      low = clamp_code(low - 1);
      high = clamp_code(high + 1);
      if (offset < 0.0) low = 0;
      if (offset > 63.0) high = 63;
    end
    check({name, " code"}, trim >= low && trim <= high,
          $sformatf("kept %0d, offset %0.2f wants %0d..%0d", trim, offset, low, high));

    // the clock is gated: nothing may move after done
    #(20 * CLOCK_NS);
    check({name, " hold"}, done === 1'b1 && init === 1'b0 && short === 1'b0 && trim >= low
          && trim <= high, "outputs moved after done");
    check({name, " no X"}, unknown_outputs == 0,
          $sformatf("%0d clocks with unknown outputs", unknown_outputs));
    watching = 1'b0;
  endtask

  initial begin
    // spread of offsets, slopes (about the ss_cold and ff_hot count slopes)
    // and starting phases of pulse_n
    run_case("offset 20.3", 20.3, 4.0e3, 0.0, 1'b0);
    run_case("offset 20.3 late n", 20.3, 4.0e3, 0.37, 1'b0);
    run_case("offset 45.6", 45.6, 4.0e3, 0.5, 1'b0);
    run_case("offset 31.5", 31.5, 4.0e3, 0.81, 1'b0);
    run_case("offset 32.0", 32.0, 4.0e3, 0.2, 1'b0);
    run_case("offset 0.3", 0.3, 4.0e3, 0.6, 1'b0);
    run_case("offset 62.7", 62.7, 4.0e3, 0.1, 1'b0);
    run_case("offset below range", -3.0, 4.0e3, 0.7, 1'b0);
    run_case("offset above range", 66.0, 4.0e3, 0.3, 1'b0);
    run_case("offset 10.5 slow slope", 10.5, 2.8e3, 0.25, 1'b0);
    run_case("offset 50.2 fast slope", 50.2, 5.6e3, 0.9, 1'b0);
    run_case("offset 24.5 step edge", 24.5, 4.0e3, 0.45, 1'b0);
    run_case("offset 39.5 step edge", 39.5, 4.0e3, 0.15, 1'b0);
    run_case("offset 27.5 slow slope", 27.5, 2.8e3, 0.66, 1'b0);
    run_case("offset 36.5 fast slope", 36.5, 5.6e3, 0.05, 1'b0);
    run_case("offset 14.8 reset midway", 14.8, 4.0e3, 0.45, 1'b1);
    streams_on = 1'b0;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lade_cal self-check failed");
    $finish;
  end

endmodule
