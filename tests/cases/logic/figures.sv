module figures;
  initial begin
    $display("pass first");
    $display("miss second: got 1, expected 2");
    $display("failures = 1");
    $display("checks = 2");
    $finish;
  end
endmodule
