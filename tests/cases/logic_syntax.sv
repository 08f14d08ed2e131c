// A bench that does not compile
module logic_syntax;
  initial begin
    $display("5436 passed, 0 failed")
  end
endmodule
