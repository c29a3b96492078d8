// Largest DNL of the model's DAC levels with search high, against the mean step from code 0 to 255
`timescale 1ns / 1ps

module model_dnl;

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

  initial begin
    int  value, worst_code;
    real lsb, step, worst;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=<parameter file>");
    model.load_params(params);

    // dac_level fills a code without a level from its neighbour, so every code must have its own.
    for (value = 0; value < 256; value++)
      if (!model.has_high[value]) $fatal(1, "model: no level_high for code %0d in %s", value, params);

    lsb = (model.dac_level(255, 1'b1) - model.dac_level(0, 1'b1)) / 255.0;
    if (!(lsb > 0.0)) $fatal(1, "model: the DAC does not rise from code 0 to code 255");

    // steps counted by the code they end on
    worst = 0.0;
    worst_code = 1;
    for (value = 1; value < 256; value++) begin
      step = (model.dac_level(value, 1'b1) - model.dac_level(value - 1, 1'b1)) / lsb - 1.0;
      if ((step < 0.0 ? -step : step) > (worst < 0.0 ? -worst : worst)) begin
        worst = step;
        worst_code = value;
      end
    end

    $display("dnl_lsb = %.6f", worst < 0.0 ? -worst : worst);
    $display("dnl_signed_lsb = %.6f", worst);
    $display("dnl_code = %0d", worst_code);
    $display("lsb_uv = %.4f", lsb * 1e6);
    $finish;
  end

endmodule
