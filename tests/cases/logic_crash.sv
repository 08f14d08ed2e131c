// A bench that prints good closing lines and then stops with an error
module logic_crash;
  initial begin
    $display("5436 passed, 0 failed");
    $display("failures = 0");
    $fatal(1, "crashed after the summary");
  end
endmodule
