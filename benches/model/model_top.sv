`timescale 1ns / 1ps

// Testbench top for every run of the channel model: one calibration from
// reset, a level sweep at a fixed code, or an electrode sweep in use. The
// logic's build lengths come from the compile (-G or -P); everything else from
// plusargs, so one build serves many cases.
module model_top #(
    parameter int SETTLE       = 2048,
    parameter int WINDOW0      = 4000,
    parameter int WINDOW1      = 4000,
    parameter int WINDOW2      = 4000,
    parameter int WINDOW3      = 6000,
    parameter int WINDOW4      = 12000,
    parameter int HP_WAIT      = 4000000,
    parameter int FINAL_WINDOW = 400000,
    parameter int SHORT_WAIT   = 64,
    parameter int EXTRA_STEPS  = 2
);

  localparam real CLOCK_NS = 250.0;
  localparam real VREF = 0.9;
  localparam real PI = 3.14159265358979;

  real in = VREF;
  real vrgm = VREF;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pulse_p, pulse_n, done;

  lade_model #(
      .SETTLE(SETTLE),
      .WINDOW0(WINDOW0),
      .WINDOW1(WINDOW1),
      .WINDOW2(WINDOW2),
      .WINDOW3(WINDOW3),
      .WINDOW4(WINDOW4),
      .HP_WAIT(HP_WAIT),
      .FINAL_WINDOW(FINAL_WINDOW),
      .SHORT_WAIT(SHORT_WAIT),
      .EXTRA_STEPS(EXTRA_STEPS)
  ) channel (
      .in(in),
      .vref(VREF),
      .vrgm(vrgm),
      .iref(5e-7),
      .iptat(2e-8),
      .clk(clk),
      .rst_n(rst_n),
      .pulse_p(pulse_p),
      .pulse_n(pulse_n),
      .done(done),
      .vdd(1.8),
      .vss(0.0)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // case settings
  // A stopped stream is forced low where it leaves the model, as a dead
  // converter path would be.
  real offset_mv = 0.0;
  real ripple_mv = 0.0;
  real ripple_hz = 50.0;
  real stop_p_ms = -1.0;
  real stop_n_ms = -1.0;
  real reset_ms = -1.0;
  real limit_ms = 2000.0;
  string levels_file;
  string electrode_file;

  function automatic real now_ms();
    return $realtime * 1e-6;
  endfunction

  // transconductor reference: the case's offset, plus mains ripple that is
  // 100 times smaller while init holds the preamplifier as a follower
  real offset_v;
  always #10000 begin
    vrgm = VREF - offset_v
           - 1e-3 * ripple_mv * (channel.init ? 0.01 : 1.0) * $sin(2.0 * PI * ripple_hz * now_ms() * 1e-3);
  end

  // rates from whole periods of both streams between two times
  int edges_p, edges_n;
  real first_p, last_p, first_n, last_n;
  bit counting = 1'b0;

  always @(posedge pulse_p) if (counting) begin
    if (edges_p == 0) first_p = $realtime;
    last_p = $realtime;
    edges_p++;
  end

  always @(posedge pulse_n) if (counting) begin
    if (edges_n == 0) first_n = $realtime;
    last_n = $realtime;
    edges_n++;
  end

  task automatic measure(input real settle_us, input real window_us, output real rate_p,
                         output real rate_n);
    #(settle_us * 1e3);
    edges_p = 0;
    edges_n = 0;
    counting = 1'b1;
    #(window_us * 1e3);
    counting = 1'b0;
    if (edges_p < 3 || edges_n < 3) $fatal(1, "model_top: too few edges to read a rate");
    rate_p = (edges_p - 1) / ((last_p - first_p) * 1e-9);
    rate_n = (edges_n - 1) / ((last_n - first_n) * 1e-9);
  endtask

  event never;

  // sequence record
  real init_ms = -1.0, short_ms = -1.0, done_ms = -1.0;
  int trim_moves_after_short = 0;
  int trim_moves_in_settle = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;

  always @(negedge channel.init) if (watching && init_ms < 0.0) init_ms = now_ms();
  always @(negedge channel.short) if (watching && short_ms < 0.0) short_ms = now_ms();
  always @(posedge done) if (watching && done_ms < 0.0) done_ms = now_ms();
  always @(channel.trim) if (watching) begin
    if (short_ms >= 0.0) trim_moves_after_short++;
    if (now_ms() < 0.001 + (SETTLE + 4) * CLOCK_NS * 1e-6) trim_moves_in_settle++;
  end
  always @(posedge clk) if (watching && ^{channel.init, channel.short, channel.trim, done} === 1'bx)
    unknown_outputs++;

  // static rate difference in use at every code, for the judge
  task automatic print_static();
    real v_use, v_closed, best, difference, nearest_closed_v;
    int nearest_closed;
    v_use = channel.core.vos_open + offset_v;
    v_closed = channel.core.vos_closed + offset_v;
    for (int code = 0; code < 64; code++)
      $display("use_diff %0d %.6e", code, channel.core.rate_difference(v_use, code));

    // residual in use at the kept code, and at the code nearest the
    // init-closed zero, as if every decision had been taken with init closed
    nearest_closed = 0;
    best = 1e30;
    for (int code = 0; code < 64; code++) begin
      difference = channel.core.rate_difference(v_closed, code);
      if (difference * difference < best) begin
        best = difference * difference;
        nearest_closed = code;
      end
    end
    $display("residual_mv = %.6f", 1e3 * (v_use - channel.core.null_input(channel.trim)));
    if (!channel.core.null_found) $display("residual_outside_table = 1");
    nearest_closed_v = channel.core.null_input(nearest_closed);
    $display("residual_closed_mv = %.6f", 1e3 * (v_use - nearest_closed_v));
    $display("code_closed = %0d", nearest_closed);
  endtask

  // level sweep at the reset code with init closed, from a file of levels in mV
  task automatic sweep_levels();
    int fd;
    real level_mv, rate_p, rate_n;
    fd = $fopen(levels_file, "r");
    if (fd == 0) $fatal(1, "model_top: cannot open %s", levels_file);
    rst_n = 1'b0;
    while ($fscanf(fd, " %f", level_mv) == 1) begin
      // amp - vrgm = vos_closed + offset_v, so the level is set on vrgm
      offset_v = level_mv * 1e-3 - channel.core.vos_closed;
      measure(20.0, 60.0, rate_p, rate_n);
      $display("level %.3f %.6e %.6e %.6e", level_mv, rate_p - rate_n, rate_p, rate_n);
    end
    $fclose(fd);
  endtask

  // electrode sweep in use at trim 32 with the high-pass held off, from a file
  // of levels in uV and window lengths in us
  task automatic sweep_electrode();
    int fd;
    real level_uv, window_us, rate_p, rate_n;
    fd = $fopen(electrode_file, "r");
    if (fd == 0) $fatal(1, "model_top: cannot open %s", electrode_file);
    // x takes the electrode at rest as its level when init opens
    in = VREF;
    force channel.trim = 6'd32;
    force channel.init = 1'b0;
    force channel.short = 1'b0;
    #20000;
    while ($fscanf(fd, " %f %f", level_uv, window_us) == 2) begin
      in = VREF + level_uv * 1e-6;
      measure(100.0, window_us, rate_p, rate_n);
      $display("electrode %.4f %.6e %.6e %.6e", level_uv, rate_p - rate_n, rate_p, rate_n);
    end
    $fclose(fd);
  endtask

  initial begin
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("ripple_mv=%f", ripple_mv));
    void'($value$plusargs("ripple_hz=%f", ripple_hz));
    void'($value$plusargs("stop_p_ms=%f", stop_p_ms));
    void'($value$plusargs("stop_n_ms=%f", stop_n_ms));
    void'($value$plusargs("reset_ms=%f", reset_ms));
    void'($value$plusargs("limit_ms=%f", limit_ms));
    offset_v = offset_mv * 1e-3;

    if ($value$plusargs("levels=%s", levels_file)) begin
      #1000;
      sweep_levels();
      $finish;
    end
    if ($value$plusargs("electrode=%s", electrode_file)) begin
      #1000;
      sweep_electrode();
      $finish;
    end

    // one calibration from reset
    #100 rst_n = 1'b0;
    #900;
    watching = 1'b1;
    rst_n = 1'b1;
    fork
      begin
        wait (done === 1'b1);
        #(20 * CLOCK_NS);
      end
      begin
        #(limit_ms * 1e6);
      end
      begin
        if (stop_p_ms >= 0.0) begin
          #(stop_p_ms * 1e6 - 1000);
          force channel.pulse_p = 1'b0;
        end
        @(never);
      end
      begin
        if (stop_n_ms >= 0.0) begin
          #(stop_n_ms * 1e6 - 1000);
          force channel.pulse_n = 1'b0;
        end
        @(never);
      end
      begin
        if (reset_ms >= 0.0) begin
          #(reset_ms * 1e6 - 1000);
          rst_n = 1'b0;
          init_ms = -1.0;
          short_ms = -1.0;
          #1000 rst_n = 1'b1;
        end
        @(never);
      end
    join_any
    disable fork;

    $display("done = %0d", done === 1'b1);
    $display("kept = %0d", channel.trim);
    $display("done_ms = %.6f", done_ms);
    $display("init_ms = %.6f", init_ms);
    $display("short_ms = %.6f", short_ms);
    $display("trim_moves_after_short = %0d", trim_moves_after_short);
    $display("trim_moves_in_settle = %0d", trim_moves_in_settle);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("final_window_ms = %.6f", FINAL_WINDOW * CLOCK_NS * 1e-6);
    $display("short_wait_clocks = %0d", SHORT_WAIT);
    print_static();
    $finish;
  end

endmodule
