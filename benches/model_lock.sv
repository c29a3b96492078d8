// Model lock on a settled supply with the decision noise on, both windows, fixed seeds
`timescale 1ns / 1ps

module model_lock;

  localparam real PERIOD = 3571.4;
  localparam real RELEASE = 100e-6;
  localparam int  LIMIT_CLOCKS = 6000;
  localparam int  HOLD_CLOCKS = 28;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wide = 1'b0;
  logic       long_win = 1'b0;
  logic [7:0] code;
  logic       done, clip, search, guard, below, adjusting;
  logic       silent = 1'b0;
  real        vdd, vdiv, vref;

  fanref_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  string params;
  real   supply;
  int    seed, searches;

  // Vref is read HOLD_CLOCKS after done, where the lock bench averages it.
  task automatic lock(input bit long_window, input int draw, output int final_code, output real error);
    int clocks;
    rst_n = 1'b0;
    long_win = long_window;
    repeat (3) @(negedge clk);
    model.restart();
    model.set_supply(supply);
    model.set_dips(0.0, 1.0, 0.0, 0.0, 0.0);
    model.set_noise(1'b1, draw);
    while (model.now() < RELEASE) @(negedge clk);
    rst_n = 1'b1;
    clocks = 0;
    while (done !== 1'b1 && clocks < LIMIT_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    if (done !== 1'b1) $fatal(1, "model: no lock within %0d clocks (seed %0d)", LIMIT_CLOCKS, draw);
    repeat (HOLD_CLOCKS) @(posedge clk);
    final_code = code;
    error = model.vref_at(model.now()) - supply / 2.0;
  endtask

  initial begin
    int  final_code, lowest, highest;
    real error, worst, mean;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=<parameter file>");
    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "no +vdd=<supply>");
    if (!$value$plusargs("wide=%d", wide)) $fatal(1, "no +wide=<range>");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("searches=%d", searches)) searches = 16;
    model.load_params(params);

    worst = 0.0;
    mean = 0.0;
    lowest = 255;
    highest = 0;
    for (int window = 0; window < 2; window++)
      for (int run = 0; run < searches; run++) begin
        lock(window, seed + window * searches + run, final_code, error);
        $display("window %0d seed %0d code %0d error %.4f mV", window ? 2048 : 32, seed + window * searches + run,
                 final_code, error * 1e3);
        if ((error < 0.0 ? -error : error) > (worst < 0.0 ? -worst : worst)) worst = error;
        mean += error / (2 * searches);
        if (final_code < lowest) lowest = final_code;
        if (final_code > highest) highest = final_code;
      end

    $display("lock_noisy_mv = %.6f", worst * 1e3);
    $display("lock_noisy_mean_mv = %.6f", mean * 1e3);
    $display("lowest_code = %0d", lowest);
    $display("highest_code = %0d", highest);
    $finish;
  end

endmodule
