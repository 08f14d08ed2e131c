// d_cosim wrapper for lerix_ctrl

// The word lines have their own vector because the d_cosim shim reads output bits with a
// 32-bit shift, which breaks any vector wider than 32 bits. Verilator orders ports by size,
// so dout (16-bit storage) comes before wl (32-bit) and the instance lists
// IS SR CS RS SOFT LS LR CLAMP VALID MISS BUSY WL[31] ... WL[0]. The cosim build checks that order.
module lerix_ctrl_cosim (
    input  [9:0]  din,
    output [10:0] dout,
    output [31:0] wl
);

  lerix_ctrl controller (
      .CLK    (din[9]),
      .RST_N  (din[8]),
      .PD     (din[7]),
      .TRIG   (din[6]),
      .HIRANGE(din[5]),
      .LAT    (din[4:0]),
      .IS     (dout[10]),
      .SR     (dout[9]),
      .CS     (dout[8]),
      .RS     (dout[7]),
      .SOFT   (dout[6]),
      .LS     (dout[5]),
      .LR     (dout[4]),
      .CLAMP  (dout[3]),
      .VALID  (dout[2]),
      .MISS   (dout[1]),
      .BUSY   (dout[0]),
      .WL     (wl)
  );

endmodule
