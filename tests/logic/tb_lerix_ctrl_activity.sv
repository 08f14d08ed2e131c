// Normal running of lerix_ctrl for power: writing with one accepted trigger every 50 BX
`timescale 1ns / 1ps

module tb_lerix_ctrl_activity;

  localparam real HALF_PERIOD = 48.075;
  parameter int RUN_BX = 500;
  localparam int TRIGGER_EVERY = 50;
  localparam int LATENCY = 10;

  logic CLK = 1'b0;
  logic RST_N, PD, TRIG, HIRANGE;
  logic [4:0] LAT;
  logic IS, SR, CS, RS, SOFT, LS, LR, CLAMP, VALID, MISS, BUSY;
  logic [31:0] WL;

  // The default NWAKE only, so the same bench runs on the RTL and on the routed netlist
  lerix_ctrl dut (.*);

  always #(HALF_PERIOD) CLK = ~CLK;

  int accepted = 0;
  int refused = 0;
  int write_bx = 0;

  initial begin
    RST_N = 1'b0;
    PD = 1'b0;
    TRIG = 1'b0;
    HIRANGE = 1'b0;
    LAT = 5'(LATENCY);

    // Reset release and wake-up
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (40) @(negedge CLK);
    if (BUSY !== 1'b0 || IS !== 1'b1) $fatal(1, "the controller is not writing after wake-up");

    // Recorded window
    // The dump starts on a falling edge after the wake-up, so the file holds normal running
    // alone and its length is a whole number of BX.
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    for (int bx = 1; bx <= RUN_BX; bx++) begin
      TRIG = bx % TRIGGER_EVERY == TRIGGER_EVERY / 2;
      @(negedge CLK);
      if (TRIG) begin
        if (BUSY === 1'b1 && MISS === 1'b0) accepted++;
        else refused++;
      end
      if (IS === 1'b1 && $countones(WL) == 1) write_bx++;
    end
    TRIG = 1'b0;
    $dumpflush;

    $display("bx = %0d", RUN_BX);
    $display("write_bx = %0d", write_bx);
    $display("triggers = %0d accepted, %0d refused", accepted, refused);
    $finish(0);
  end

  initial begin
    #1_000_000;
    $fatal(1, "bench timed out");
  end

endmodule
