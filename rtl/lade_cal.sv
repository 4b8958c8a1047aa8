`timescale 1ns / 1ps

// Start-up offset calibration for the LADE channel. With init and short held,
// we count both converter streams and walk the 6-bit trim code from 32 in steps
// of 16 down to 1. Then init opens, and after a wait of a few high-pass time
// constants the chosen code and the neighbour that its own count points to are
// counted over long windows in use; while a neighbour's count keeps the sign and
// shrinks, we step on (EXTRA_STEPS at most), and the smallest count wins. Only
// then does short open, done rise and the module stop its own clock.
module lade_cal #(
    parameter int SETTLE       = 2048,
    // A count read through the synchroniser is off by up to 1.25, so each
    // window holds 1.25 counts within the step it decides, at the slowest
    // count slope (0.63 kHz a code at ss_cold).
    parameter int WINDOW0      = 4000,
    parameter int WINDOW1      = 4000,
    parameter int WINDOW2      = 4000,
    parameter int WINDOW3      = 6000,
    parameter int WINDOW4      = 12000,
    parameter int HP_WAIT      = 4000000,
    parameter int FINAL_WINDOW = 400000,
    parameter int SHORT_WAIT   = 64,
    parameter int TIMEOUT      = 16,
    parameter int EXTRA_STEPS  = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pulse_p,
    input  logic       pulse_n,
    output logic       init,
    output logic       short,
    output logic [5:0] trim,
    output logic       done
);

  function automatic int largest(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  localparam int LONGEST = largest(largest(largest(SETTLE, HP_WAIT),
                                           largest(WINDOW0, WINDOW1)),
                                   largest(largest(WINDOW2, WINDOW3),
                                           largest(WINDOW4, largest(FINAL_WINDOW, SHORT_WAIT))));
  localparam int TW = $clog2(LONGEST + TIMEOUT + 2);
  localparam int DW = TW + 2;

  typedef enum logic [2:0] {
    SETTLING,
    ARM,
    COUNT,
    WAIT_IN_USE,
    RELEASE,
    FINISHED
  } state_t;

  // clock gate
  // The enable is latched while clk is low, so gated_clk has no glitches.
  logic clock_enable;
  logic enable_latched;
  logic gated_clk;

  always_latch begin
    if (!clk) enable_latched = clock_enable;
  end

  assign gated_clk = clk & enable_latched;

  // reset synchroniser
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // pulse streams
  // Each stream toggles a flip-flop on its own edge, and the toggle crosses
  // into clk through two flip-flops. This holds while pulses are at least
  // 0.75 us (three clocks) apart.
  logic toggle_p, toggle_n;
  logic [2:0] sync_p, sync_n;
  logic edge_p, edge_n;
  logic pulse_p_gated, pulse_n_gated;

  assign pulse_p_gated = pulse_p & clock_enable;
  assign pulse_n_gated = pulse_n & clock_enable;

  always_ff @(posedge pulse_p_gated or negedge reset_n) begin
    if (!reset_n) toggle_p <= 1'b0;
    else toggle_p <= ~toggle_p;
  end

  always_ff @(posedge pulse_n_gated or negedge reset_n) begin
    if (!reset_n) toggle_n <= 1'b0;
    else toggle_n <= ~toggle_n;
  end

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      sync_p <= 3'b000;
      sync_n <= 3'b000;
    end else begin
      sync_p <= {sync_p[1:0], toggle_p};
      sync_n <= {sync_n[1:0], toggle_n};
    end
  end

  assign edge_p = sync_p[2] ^ sync_p[1];
  assign edge_n = sync_n[2] ^ sync_n[1];

  // window bookkeeping
  // phase 0 to 4 are the search steps, 5 the chosen code in use, 6 a neighbour
  state_t                 state;
  logic   [         2:0]  phase;
  logic   [      TW-1:0]  timer;
  logic signed [DW-1:0]   difference;
  logic signed [DW-1:0]   difference_next;
  logic signed [DW-1:0]   chosen_difference;
  logic   [         5:0]  chosen;
  logic   [         1:0]  extra;
  logic   [      TW-1:0]  window_length;
  logic                   window_opens;
  logic                   window_closes;

  always_comb begin
    case (phase)
      3'd0: window_length = TW'(WINDOW0);
      3'd1: window_length = TW'(WINDOW1);
      3'd2: window_length = TW'(WINDOW2);
      3'd3: window_length = TW'(WINDOW3);
      3'd4: window_length = TW'(WINDOW4);
      default: window_length = TW'(FINAL_WINDOW);
    endcase
  end

  // A window opens on a pulse_p edge, or on the clock once ARM has waited a
  // whole window length without one. It closes on the first pulse_p edge after
  // its length, or TIMEOUT clocks later without one, so a stream that stops
  // anywhere still ends in done.
  assign difference_next = difference + DW'(edge_p) - DW'(edge_n);
  assign window_opens = edge_p || (timer >= window_length);
  assign window_closes = (timer >= window_length && edge_p)
                      || (timer >= window_length + TW'(TIMEOUT));

  // one search step: a positive difference lowers the code, a negative one
  // raises it, zero keeps it, with the result clamped to 0..63
  function automatic logic [5:0] stepped(input logic [5:0] code, input logic [2:0] step_index,
                                         input logic signed [DW-1:0] count_difference);
    logic [6:0] step;
    logic signed [7:0] moved;
    step = 7'd16 >> step_index;
    if (count_difference > 0) moved = $signed({1'b0, code}) - $signed({1'b0, step});
    else if (count_difference < 0) moved = $signed({1'b0, code}) + $signed({1'b0, step});
    else moved = $signed({1'b0, code});
    if (moved < 0) return 6'd0;
    if (moved > 63) return 6'd63;
    return moved[5:0];
  endfunction

  function automatic logic signed [DW-1:0] magnitude(input logic signed [DW-1:0] value);
    return (value < 0) ? -value : value;
  endfunction

  // The neighbour lies on the side that the window just closed points to.
  // Without one (a zero count, or the end of the range) the code stands and no
  // further window is counted.
  logic       neighbour_exists;
  logic [5:0] neighbour;
  logic       walk_on;

  always_comb begin
    neighbour_exists = 1'b0;
    neighbour = trim;
    if (difference_next > 0 && trim != 6'd0) begin
      neighbour_exists = 1'b1;
      neighbour = trim - 6'd1;
    end else if (difference_next < 0 && trim != 6'd63) begin
      neighbour_exists = 1'b1;
      neighbour = trim + 6'd1;
    end
  end

  // A neighbour whose count keeps the chosen code's sign and is smaller has
  // the zero still beyond it, for instance after a search step that went the
  // wrong way on a count near zero, so the final stage steps on.
  assign walk_on = neighbour_exists && extra < 2'(EXTRA_STEPS)
                && ((difference_next > 0) == (chosen_difference > 0))
                && magnitude(difference_next) < magnitude(chosen_difference);

  // sequencer
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state             <= SETTLING;
      phase             <= 3'd0;
      timer             <= '0;
      difference        <= '0;
      chosen_difference <= '0;
      chosen            <= 6'd32;
      extra             <= '0;
      init              <= 1'b1;
      short             <= 1'b1;
      trim              <= 6'd32;
      done              <= 1'b0;
    end else begin
      case (state)
        SETTLING: begin
          if (timer == TW'(SETTLE - 1)) begin
            timer <= '0;
            state <= ARM;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        ARM: begin
          if (window_opens) begin
            timer      <= '0;
            difference <= '0;
            state      <= COUNT;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        COUNT: begin
          timer      <= timer + 1'b1;
          difference <= difference_next;

          if (window_closes) begin
            timer <= '0;
            state <= ARM;
            phase <= phase + 1'b1;

            if (phase < 3'd4) begin
              trim <= stepped(trim, phase, difference_next);
            end else if (phase == 3'd4) begin
              // search done: open init and wait for the output to settle in use
              trim   <= stepped(trim, phase, difference_next);
              chosen <= stepped(trim, phase, difference_next);
              init   <= 1'b0;
              state  <= WAIT_IN_USE;
            end else if (phase == 3'd5) begin
              chosen_difference <= difference_next;
              if (neighbour_exists) trim <= neighbour;
              else state <= RELEASE;
            end else if (walk_on) begin
              chosen            <= trim;
              chosen_difference <= difference_next;
              trim              <= neighbour;
              extra             <= extra + 1'b1;
              phase             <= phase;
            end else begin
              // a tie keeps the chosen code
              if (!(magnitude(difference_next) < magnitude(chosen_difference))) trim <= chosen;
              state <= RELEASE;
            end
          end
        end

        WAIT_IN_USE: begin
          if (timer == TW'(HP_WAIT - 1)) begin
            timer <= '0;
            state <= ARM;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        // trim is final one clock before short opens, and the preamplifier
        // has SHORT_WAIT clocks to take the electrode back before done rises
        RELEASE: begin
          if (timer == '0) short <= 1'b0;
          if (timer == TW'(SHORT_WAIT)) begin
            done  <= 1'b1;
            state <= FINISHED;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  // the clock stops one cycle after done
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) clock_enable <= 1'b1;
    else if (state == FINISHED) clock_enable <= 1'b0;
  end

endmodule
