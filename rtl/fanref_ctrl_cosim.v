// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports
module fanref_ctrl_cosim (
    input  wire [4:0]  in,
    output wire [13:0] out
);

  wire [7:0] code;
  wire       search;
  wire       settling;
  wire       guard;
  wire       wide_q;
  wire       done;
  wire       clip;

  fanref_ctrl ctrl (
      .clk     (in[4]),
      .rst_n   (in[3]),
      .wide    (in[2]),
      .long_win(in[1]),
      .below   (in[0]),
      .code    (code),
      .search  (search),
      .settling(settling),
      .guard   (guard),
      .wide_q  (wide_q),
      .done    (done),
      .clip    (clip)
  );

  assign out = {code, search, settling, guard, wide_q, done, clip};

endmodule
