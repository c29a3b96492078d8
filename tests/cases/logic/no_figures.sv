module no_figures;
  initial begin
    $display("pass first");
    $finish;
  end
endmodule
