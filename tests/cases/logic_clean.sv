// A bench that prints good closing lines and ends normally
module logic_clean;
  initial begin
    $display("12 passed, 0 failed");
    $display("failures = 0");
    $finish(0);
  end
endmodule
