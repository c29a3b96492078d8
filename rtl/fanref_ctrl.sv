// Start-up search controller for the Fanref reference.
// After reset it samples the range and window pins, waits 16 clocks for the
// references to settle, then steps the DAC code up by one on every clock where
// the comparator reports the DAC below VDD/2. Once the code has stepped, a run
// of quiet clocks as long as the window (32 or 2048) ends the search. The
// comparator's guard is raised once a step is GUARD_DELAY quiet clocks old, so
// a climb that noise stopped one strobe short still steps early in the window.
// A part that never steps ends after 2048 quiet clocks at code 0. `settling`
// is high through the wait, while the reference filter is bypassed.
module fanref_ctrl #(
    parameter int GUARD_DELAY_SHORT = 16,
    parameter int GUARD_DELAY_LONG = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wide,
    input  logic       long_win,
    input  logic       below,
    output logic [7:0] code,
    output logic       search,
    output logic       settling,
    output logic       guard,
    output logic       wide_q,
    output logic       done,
    output logic       clip
);

  localparam int SETTLE_CLOCKS = 16;
  localparam int SHORT_WINDOW = 32;
  localparam int LONG_WINDOW = 2048;

  typedef enum logic [1:0] {
    SAMPLE,
    SETTLE,
    SEARCH,
    LOCKED
  } state_t;

  state_t      state;
  logic        long_q;
  logic        stepped;
  logic [3:0]  settle_count;
  logic [10:0] quiet_count;
  logic        window_full;
  logic        can_step;
  logic        guard_due;

  // Until the first step the window is the long one, so a reset released
  // while the supply is still low waits for it instead of locking at code 0.
  assign window_full = (long_q || !stepped) ? (quiet_count == 11'(LONG_WINDOW - 1))
                                            : (quiet_count == 11'(SHORT_WINDOW - 1));
  assign can_step = below && code != 8'hff;

  // guard delay
  assign guard_due = stepped && quiet_count >= 11'(long_q ? GUARD_DELAY_LONG : GUARD_DELAY_SHORT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= SAMPLE;
      code         <= '0;
      search       <= 1'b1;
      settling     <= 1'b1;
      guard        <= 1'b0;
      wide_q       <= 1'b0;
      long_q       <= 1'b0;
      done         <= 1'b0;
      clip         <= 1'b0;
      stepped      <= 1'b0;
      settle_count <= '0;
      quiet_count  <= '0;
    end else begin
      case (state)
        // pins held until the next reset
        SAMPLE: begin
          wide_q       <= wide;
          long_q       <= long_win;
          settle_count <= 4'(SETTLE_CLOCKS - 2);
          state        <= SETTLE;
        end

        SETTLE: begin
          if (settle_count == 0) begin
            state    <= SEARCH;
            settling <= 1'b0;
          end else begin
            settle_count <= settle_count - 1'b1;
          end
        end

        SEARCH: begin
          if (can_step) begin
            code        <= code + 1'b1;
            stepped     <= 1'b1;
            quiet_count <= '0;
            guard       <= 1'b0;
          end else if (window_full) begin
            // A clock that cannot step at code 255 counts as quiet, so a
            // supply above the range still finishes.
            state  <= LOCKED;
            search <= 1'b0;
            guard  <= 1'b0;
            done   <= 1'b1;
            clip   <= below && code == 8'hff;
          end else begin
            quiet_count <= quiet_count + 1'b1;
            guard       <= guard_due;
          end
        end

        LOCKED: ;

        default: state <= LOCKED;
      endcase
    end
  end

endmodule
