// Search controller of the Fanref reference. After reset it waits for the references to
// settle, steps the DAC code up while the comparator finds the DAC below VDD/2, and freezes
// the code once a window of quiet clocks has passed. While the driver stays muted it later
// re-adjusts the frozen code, dropping it by 8 and climbing again, and restores the old code
// if the mute ends first.
module fanref_ctrl #(
    parameter int GUARD_DELAY_SHORT = 16,
    parameter int GUARD_DELAY_LONG = 64,
    // 2^18 clocks, 0.94 s at 280 kHz; benches shorten it
    parameter int SILENCE_CLOCKS = 1 << 18
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wide,
    input  logic       long_win,
    input  logic       below,
    input  logic       silent,
    output logic [7:0] code,
    output logic       search,
    output logic       settling,   // high through the settle wait, while the tap filter is bypassed
    output logic       guard,
    output logic       wide_q,
    output logic       done,
    output logic       clip,
    output logic       adjusting
);

  localparam int SETTLE_CLOCKS = 16;
  localparam int SHORT_WINDOW = 32;
  localparam int LONG_WINDOW = 2048;
  localparam int DROP_CODES = 8;
  localparam int HOLD_CLOCKS = 8;
  localparam int SILENCE_BITS = (SILENCE_CLOCKS > 2) ? $clog2(SILENCE_CLOCKS) : 1;

  typedef enum logic [2:0] {
    SAMPLE,
    SETTLE,
    SEARCH,
    LOCKED,
    READJUST_SETTLE,
    READJUST_SEARCH,
    READJUST_HOLD
  } state_t;

  state_t                  state;
  logic                    long_q;
  logic                    stepped;
  logic [3:0]              settle_count;
  logic [10:0]             quiet_count;
  logic [SILENCE_BITS-1:0] silence_count;
  logic [2:0]              hold_count;
  logic [7:0]              saved_code;
  logic                    readjusting;
  logic                    long_window;
  logic                    window_full;
  logic                    can_step;
  logic                    guard_due;
  logic [7:0]              dropped_code;

  initial begin
    if (SILENCE_CLOCKS < 2) $error("SILENCE_CLOCKS must be at least 2");
  end

  // A re-adjustment always uses the long window. Until the first step of the
  // start-up search the window is the long one too, so a reset released
  // while the supply is still low waits for it instead of locking at code 0,
  // and a part that never steps ends at code 0 after 2048 quiet clocks.
  assign readjusting = (state == READJUST_SEARCH);
  assign long_window = long_q || readjusting || !stepped;
  assign window_full = long_window ? (quiet_count == 11'(LONG_WINDOW - 1))
                                   : (quiet_count == 11'(SHORT_WINDOW - 1));
  assign can_step = below && code != 8'hff;
  assign dropped_code = (code > 8'(DROP_CODES)) ? code - 8'(DROP_CODES) : 8'h00;

  // The guard rises only once the latest step is GUARD_DELAY quiet clocks old, so a
  // climb that noise stopped one strobe short can still step early in the window.
  assign guard_due = stepped && quiet_count >= 11'((long_q || readjusting) ? GUARD_DELAY_LONG : GUARD_DELAY_SHORT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= SAMPLE;
      code          <= '0;
      search        <= 1'b1;
      settling      <= 1'b1;
      guard         <= 1'b0;
      wide_q        <= 1'b0;
      long_q        <= 1'b0;
      done          <= 1'b0;
      clip          <= 1'b0;
      adjusting     <= 1'b0;
      stepped       <= 1'b0;
      settle_count  <= '0;
      quiet_count   <= '0;
      silence_count <= '0;
      hold_count    <= '0;
      saved_code    <= '0;
    end else begin
      case (state)
        // pins held until the next reset
        SAMPLE: begin
          wide_q       <= wide;
          long_q       <= long_win;
          // SETTLE_CLOCKS - 2: this clock and the one that finds the count at
          // zero make up the rest of the 16, so the first step is on the 17th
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
            state         <= LOCKED;
            search        <= 1'b0;
            guard         <= 1'b0;
            done          <= 1'b1;
            clip          <= below && code == 8'hff;
            silence_count <= '0;
          end else begin
            quiet_count <= quiet_count + 1'b1;
            guard       <= guard_due;
          end
        end

        // Counts silent clocks from the lock or the last re-adjustment. Any clock with
        // silent low starts the count again.
        LOCKED: begin
          if (!silent) begin
            silence_count <= '0;
          end else if (silence_count == SILENCE_BITS'(SILENCE_CLOCKS - 1)) begin
            state         <= READJUST_SETTLE;
            search        <= 1'b1;
            adjusting     <= 1'b1;
            saved_code    <= code;
            // the code drops on the 16th clock after search rises
            settle_count  <= 4'(SETTLE_CLOCKS - 1);
            silence_count <= '0;
          end else begin
            silence_count <= silence_count + 1'b1;
          end
        end

        // the comparator and divider settle with the code still held
        READJUST_SETTLE: begin
          if (!silent) begin
            search     <= 1'b0;
            hold_count <= 3'(HOLD_CLOCKS - 1);
            state      <= READJUST_HOLD;
          end else if (settle_count == 0) begin
            code        <= dropped_code;
            stepped     <= 1'b0;
            quiet_count <= '0;
            state       <= READJUST_SEARCH;
          end else begin
            settle_count <= settle_count - 1'b1;
          end
        end

        READJUST_SEARCH: begin
          // The mute ended first, so the code held before comes back.
          if (!silent) begin
            code       <= saved_code;
            search     <= 1'b0;
            guard      <= 1'b0;
            hold_count <= 3'(HOLD_CLOCKS - 1);
            state      <= READJUST_HOLD;
          end else if (can_step) begin
            code        <= code + 1'b1;
            stepped     <= 1'b1;
            quiet_count <= '0;
            guard       <= 1'b0;
          end else if (window_full && !stepped && code != 0) begin
            // A window without a step leaves the DAC above the supply's peak, so
            // the code drops by 8 more.
            code        <= dropped_code;
            quiet_count <= '0;
            guard       <= 1'b0;
          end else if (window_full) begin
            search     <= 1'b0;
            guard      <= 1'b0;
            clip       <= below && code == 8'hff;
            hold_count <= 3'(HOLD_CLOCKS - 1);
            state      <= READJUST_HOLD;
          end else begin
            quiet_count <= quiet_count + 1'b1;
            guard       <= guard_due;
          end
        end

        // The driver keeps its mute while adjusting is high, so adjusting stays up for
        // 8 more clocks, until Vref has settled at the code kept.
        READJUST_HOLD: begin
          if (hold_count == 0) begin
            adjusting     <= 1'b0;
            silence_count <= '0;
            state         <= LOCKED;
          end else begin
            hold_count <= hold_count - 1'b1;
          end
        end

        default: state <= LOCKED;
      endcase
    end
  end

endmodule
