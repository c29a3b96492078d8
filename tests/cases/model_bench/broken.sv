module broken_bench;
  this is not verilog
endmodule
