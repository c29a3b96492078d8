// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports.
// SILENCE_CLOCKS is the product's 2^18 unless the build sets it (-GSILENCE_CLOCKS=32 for benches).
module fanref_ctrl_cosim #(
    parameter integer SILENCE_CLOCKS = 262144
) (
    input  wire [5:0]  in,
    output wire [14:0] out
);

  wire [7:0] code;
  wire       search;
  wire       settling;
  wire       guard;
  wire       wide_q;
  wire       done;
  wire       clip;
  wire       adjusting;

  fanref_ctrl #(
      .SILENCE_CLOCKS(SILENCE_CLOCKS)
  ) ctrl (
      .clk      (in[4]),
      .rst_n    (in[3]),
      .wide     (in[2]),
      .long_win (in[1]),
      .below    (in[0]),
      .silent   (in[5]),
      .code     (code),
      .search   (search),
      .settling (settling),
      .guard    (guard),
      .wide_q   (wide_q),
      .done     (done),
      .clip     (clip),
      .adjusting(adjusting)
  );

  assign out = {adjusting, code, search, settling, guard, wide_q, done, clip};

endmodule
