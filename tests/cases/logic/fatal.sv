module fatal;
  initial begin
    $display("failures = 0");
    $display("checks = 1");
    $fatal(1, "no parameter file");
  end
endmodule
