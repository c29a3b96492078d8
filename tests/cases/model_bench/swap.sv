// Vref held at code 0 with search high while the block figures change in mid-run
`timescale 1ns / 1ps

module swap;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wide = 1'b0;
  logic       long_win = 1'b0;
  logic       silent = 1'b0;
  logic [7:0] code;
  logic       done, clip, search, guard, below, adjusting;
  real        vdd, vdiv, vref;
  string      first, second;

  fanref_model #(.SILENCE_CLOCKS(32)) model (.*);

  always #1785.7 clk = ~clk;

  initial begin
    if (!$value$plusargs("first=%s", first)) $fatal(1, "no +first");
    if (!$value$plusargs("second=%s", second)) $fatal(1, "no +second");
    model.load_params(first);
    model.restart();
    #50000;
    $display("before = %.6f", model.settled_vref(model.now()));
    model.swap_params(second);
    $display("at_swap = %.6f", model.settled_vref(model.now()));
    #50000;
    $display("after = %.6f", model.settled_vref(model.now()));
    $finish;
  end

endmodule
