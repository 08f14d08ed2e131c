// A bench that never finishes
module logic_hang;
  logic clock = 1'b0;
  always #5 clock = ~clock;
endmodule
