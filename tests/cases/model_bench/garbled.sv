module garbled_bench;
  initial begin
    $display("lock_time_ms = 8.x5");
    $finish;
  end
endmodule
