// Decision noise draws of the model at one strobe period, one a line
`timescale 1ns / 1ps

module noise_draws;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wide = 1'b0;
  logic       long_win = 1'b0;
  logic [7:0] code;
  logic       done, clip, search, guard, below, adjusting;
  logic       silent = 1'b0;
  real        vdd, vdiv, vref;

  fanref_model model (.*);

  string params;
  int    draws, seed;
  real   period;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=<parameter file>");
    if (!$value$plusargs("draws=%d", draws)) $fatal(1, "no +draws=<count>");
    if (!$value$plusargs("period=%f", period)) $fatal(1, "no +period=<strobe period>");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    model.load_params(params);
    model.set_noise(1'b1, seed);
    for (int index = 0; index < draws; index++)
      $display("%.9e", model.noise_draw(index * period));
    $finish;
  end

endmodule
