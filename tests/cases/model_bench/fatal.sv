module fatal_bench;
  initial $fatal(1, "model: no parameter file");
endmodule
