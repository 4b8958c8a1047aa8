`timescale 1ns / 1ps

// Start-up offset calibration for the LADE channel. With init and short held,
// we count both converter streams over windows that start and end on a pulse_p
// edge and walk the 6-bit trim code from 32 in steps of 16 down to 1, then
// compare the chosen code with its neighbour over two long windows and keep the
// better one. After that init and short are released in turn, done rises and
// the module stops its own clock.
module lade_cal #(
    parameter int SETTLE       = 2048,
    parameter int WINDOW0      = 400,
    parameter int WINDOW1      = 800,
    parameter int WINDOW2      = 1600,
    parameter int WINDOW3      = 3200,
    parameter int WINDOW4      = 4000,
    parameter int FINAL_WINDOW = 12000,
    parameter int INIT_WAIT    = 64,
    parameter int SHORT_WAIT   = 64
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

  localparam int LONGEST = largest(largest(largest(SETTLE, FINAL_WINDOW),
                                           largest(WINDOW0, WINDOW1)),
                                   largest(largest(WINDOW2, WINDOW3),
                                           largest(WINDOW4, largest(INIT_WAIT, SHORT_WAIT))));
  // The timer holds twice the longest window. A window also closes when the
  // timer saturates, so a stream that stops cannot hang the sequence.
  localparam int TW = $clog2(2 * LONGEST + 1);
  localparam int DW = TW + 2;

  typedef enum logic [2:0] {
    SETTLING,
    ARM,
    COUNT,
    OPEN_INIT,
    HOLD_SHORT,
    HOLD_DONE,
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
  state_t                 state;
  logic   [         2:0]  phase;        // 0..4 search steps, 5 and 6 the final pair
  logic   [      TW-1:0]  timer;
  logic signed [DW-1:0]   difference;
  logic signed [DW-1:0]   difference_next;
  logic signed [DW-1:0]   first_final;  // count difference of the chosen code
  logic   [         5:0]  chosen;
  logic   [         5:0]  neighbour;
  logic                   went_down;    // last nonzero difference was positive
  logic   [      TW-1:0]  window_length;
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

  assign difference_next = difference + DW'(edge_p) - DW'(edge_n);
  assign window_closes = (timer >= window_length && edge_p) || (&timer);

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

  logic [5:0] next_code;
  logic       last_down;

  assign next_code = stepped(trim, phase, difference_next);
  assign last_down = (difference_next != 0) ? (difference_next > 0) : went_down;

  // sequencer
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= SETTLING;
      phase        <= 3'd0;
      timer        <= '0;
      difference   <= '0;
      first_final  <= '0;
      chosen       <= 6'd32;
      neighbour    <= 6'd33;
      went_down    <= 1'b0;
      init         <= 1'b1;
      short        <= 1'b1;
      trim         <= 6'd32;
      done         <= 1'b0;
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

        // wait for the pulse_p edge that opens the window
        ARM: begin
          if (edge_p) begin
            timer      <= '0;
            difference <= '0;
            state      <= COUNT;
          end
        end

        COUNT: begin
          timer      <= (&timer) ? timer : timer + 1'b1;
          difference <= difference_next;

          if (window_closes) begin
            state <= ARM;
            phase <= phase + 1'b1;

            if (phase < 3'd4) begin
              trim <= next_code;
              if (difference_next != 0) went_down <= (difference_next > 0);
            end else if (phase == 3'd4) begin
              // last search step: keep the code and pick the neighbour to try
              chosen    <= next_code;
              trim      <= next_code;
              neighbour <= last_down ? ((next_code == 6'd0) ? 6'd0 : next_code - 6'd1)
                                     : ((next_code == 6'd63) ? 6'd63 : next_code + 6'd1);
            end else if (phase == 3'd5) begin
              first_final <= difference_next;
              trim        <= neighbour;
            end else begin
              // a tie keeps the chosen code
              if (!(magnitude(difference_next) < magnitude(first_final))) trim <= chosen;
              state <= OPEN_INIT;
            end
          end
        end

        // trim has its final value one clock before init opens
        OPEN_INIT: begin
          init  <= 1'b0;
          timer <= '0;
          state <= HOLD_SHORT;
        end

        // init is open, the pseudo-resistor gates settle before short opens
        HOLD_SHORT: begin
          if (timer == TW'(INIT_WAIT - 1)) begin
            short <= 1'b0;
            timer <= '0;
            state <= HOLD_DONE;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        HOLD_DONE: begin
          if (timer == TW'(SHORT_WAIT - 1)) begin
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
