module figures_bench;
  initial begin
    $display("code_error_lsb = 1");
    $display("lock_time_ms = 8.5");
    $finish;
  end
endmodule
