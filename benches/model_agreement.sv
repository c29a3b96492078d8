// Model lock on a settled supply, 32-clock window, with the noise draw off and on
`timescale 1ns / 1ps

module model_agreement;

  localparam real PERIOD = 3571.4;
  localparam real RELEASE = 100e-6;
  localparam int  LIMIT_CLOCKS = 4000;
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
  int    seed;

  // margins of the last step into the lock code and of the first decision after it
  real   step_margin, stop_margin;
  bit    stop_pending;

  always @(negedge clk) begin
    #1;
    if (search === 1'b1 && rst_n === 1'b1) begin
      if (below === 1'b1) begin
        step_margin = model.decision_margin;
        stop_pending = 1;
      end else if (stop_pending) begin
        stop_margin = model.decision_margin;
        stop_pending = 0;
      end
    end
  end

  // Vref is read HOLD_CLOCKS after done, where the lock bench averages it.
  task automatic lock(input bit noise_on, output int final_code, output real locked, output real lock_ms);
    int clocks;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    model.restart();
    model.set_supply(supply);
    model.set_dips(0.0, 1.0, 0.0, 0.0, 0.0);
    model.set_noise(noise_on, seed);
    while (model.now() < RELEASE) @(negedge clk);
    rst_n = 1'b1;
    clocks = 0;
    while (done !== 1'b1 && clocks < LIMIT_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    if (done !== 1'b1) $fatal(1, "model: no lock within %0d clocks", LIMIT_CLOCKS);
    lock_ms = (model.now() - RELEASE) * 1e3;
    repeat (HOLD_CLOCKS) @(posedge clk);
    final_code = code;
    locked = model.vref_at(model.now());
  endtask

  initial begin
    int  quiet_code, noisy_code;
    real quiet_vref, noisy_vref, quiet_ms, noisy_ms;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=<parameter file>");
    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "no +vdd=<supply>");
    if (!$value$plusargs("wide=%d", wide)) $fatal(1, "no +wide=<range>");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    model.load_params(params);

    lock(1'b0, quiet_code, quiet_vref, quiet_ms);
    $display("model_code = %0d", quiet_code);
    $display("model_vref_v = %.9f", quiet_vref);
    $display("model_time_ms = %.6f", quiet_ms);
    $display("step_margin_mv = %.6f", step_margin * 1e3);
    $display("stop_margin_mv = %.6f", stop_margin * 1e3);

    lock(1'b1, noisy_code, noisy_vref, noisy_ms);
    $display("noisy_code = %0d", noisy_code);
    $display("noisy_vref_v = %.9f", noisy_vref);
    $finish;
  end

endmodule
