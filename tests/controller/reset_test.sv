// Unknown controller outputs after reset, in Icarus
`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 3571.4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wide = 1'b0;
  logic       long_win = 1'b0;
  logic       below = 1'bx;
  logic [7:0] code;
  logic       silent = 1'b0;
  logic       search, settling, guard, wide_q, done, clip, adjusting;

  fanref_ctrl ctrl (
      .clk     (clk),
      .rst_n   (rst_n),
      .wide    (wide),
      .long_win(long_win),
      .below   (below),
      .silent  (silent),
      .code    (code),
      .search  (search),
      .settling(settling),
      .guard   (guard),
      .wide_q  (wide_q),
      .done    (done),
      .clip    (clip),
      .adjusting(adjusting)
  );

  always #(PERIOD / 2) clk = ~clk;

  int unknown = 0;
  int checkpoints = 0;
  bit toggling = 0;
  int clocks = 0;

  // below toggles on three clocks of every four, and stays low on the fourth
  always @(negedge clk) begin
    clocks++;
    if (toggling) below = (clocks % 4) != 0;
  end

  task automatic check_outputs(input string name);
    logic [14:0] outputs;
    int count;
    outputs = {code, search, settling, guard, wide_q, done, clip, adjusting};
    count = 0;
    for (int bit_index = 0; bit_index < 15; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) count++;
    unknown += count;
    checkpoints++;
    $display({"checked %s: %0d unknown of 15 output bits ",
              "(code %b search %b settling %b guard %b wide_q %b done %b clip %b adjusting %b)"},
             name, count, code, search, settling, guard, wide_q, done, clip, adjusting);
  endtask

  // Release at a falling edge and check after the first rising one.
  task automatic release_and_check(input string name);
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1 check_outputs(name);
  endtask

  // Assert reset between edges, check at once and after a clock with reset held.
  task automatic reset_and_check(input string name);
    @(posedge clk);
    #1000 rst_n = 1'b0;
    #1 check_outputs({name, ".asserted"});
    @(posedge clk);
    #1 check_outputs({name, ".held"});
  endtask

  initial begin
    // power-up reset with below unknown
    repeat (2) @(posedge clk);
    #1 check_outputs("power_up.held");
    release_and_check("power_up.first_clock");

    // mid-search, below toggling, wide range
    repeat (3) @(negedge clk);
    rst_n = 1'b0;
    wide = 1'b1;
    toggling = 1;
    release_and_check("toggling.first_clock");
    repeat (60) @(posedge clk);
    if (code == 0 || done) $fatal(1, "reset_test: the search did not step before the mid-search reset");
    reset_and_check("mid_search");
    release_and_check("mid_search.first_clock");

    // mid-search again, below unknown from the reset on
    repeat (30) @(posedge clk);
    toggling = 0;
    below = 1'bx;
    reset_and_check("mid_search_below_unknown");
    release_and_check("mid_search_below_unknown.first_clock");

    // in the quiet window; long_win rises after the release, so the short window runs
    toggling = 1;
    long_win = 1'b1;
    repeat (25) @(posedge clk);
    toggling = 0;
    below = 1'b0;
    repeat (ctrl.GUARD_DELAY_SHORT + 2) @(posedge clk);
    if (guard !== 1'b1) $fatal(1, "reset_test: the guard is not up in the quiet window");
    reset_and_check("quiet_window");
    release_and_check("quiet_window.first_clock");

    // after the lock, short window
    long_win = 1'b0;
    reset_and_check("relaunch");
    release_and_check("relaunch.first_clock");
    toggling = 1;
    repeat (30) @(posedge clk);
    toggling = 0;
    below = 1'b0;
    repeat (40) @(posedge clk);
    if (done !== 1'b1) $fatal(1, "reset_test: the search did not end before the reset after lock");
    reset_and_check("locked");
    release_and_check("locked.first_clock");

    // in the climb of a re-adjustment, after the product's 2^18 silent clocks
    toggling = 1;
    repeat (30) @(posedge clk);
    toggling = 0;
    below = 1'b0;
    repeat (40) @(posedge clk);
    if (done !== 1'b1) $fatal(1, "reset_test: the search did not end before the silence");
    silent = 1'b1;
    repeat (ctrl.SILENCE_CLOCKS + 1) @(posedge clk);
    if (adjusting !== 1'b1) $fatal(1, "reset_test: no re-adjustment after the silence");
    toggling = 1;
    repeat (20) @(posedge clk);
    if (adjusting !== 1'b1 || search !== 1'b1 || code == 0)
      $fatal(1, "reset_test: the re-adjustment is not in its climb");
    reset_and_check("readjusting");
    if (adjusting !== 1'b0 || done !== 1'b0) $fatal(1, "reset_test: the reset left the re-adjustment running");
    release_and_check("readjusting.first_clock");

    $display("checkpoints: %0d", checkpoints);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
