// Lerix model re-read: the controller and the real-number model run the reread deck's pattern
`timescale 1ns / 1ps

module model_reread;

  // Model parameters, given by the model bench with iverilog -P
  parameter real C1 = 300e-15;
  parameter real C2 = 300e-15;
  parameter real C_INPUT = 12.0e-12;
  parameter real GAIN = 5000.0;
  parameter real TAU_PR = 22e-6;
  parameter real SWING = 0.8;
  parameter real C_CELL = 700e-15;
  parameter real I_LEAK = 0.0;
  parameter real LATCH_G1 = -0.88;
  parameter real LATCH_G2 = 0.0;
  parameter real LATCH_G3 = 0.0;
  parameter real ENC = 0.0;
  parameter real T_WAKE = 0.5e-6;
  parameter real TAU_WRITE = 0.0;

  // Charges of the transfer sweep, fC
  parameter real SWEEP_FROM = -20.0;
  parameter real SWEEP_TO = 20.0;
  parameter int SWEEP_POINTS = 17;

  localparam real BX = 96.15;

  logic CLK = 1'b0;
  logic RST_N = 1'b1, PD = 1'b1, TRIG = 1'b0, HIRANGE = 1'b0;
  logic [4:0] LAT = 5'd8;
  logic IS, SR, CS, RS, SOFT, LS, LR, CLAMP, VALID, MISS, BUSY;
  logic [31:0] WL;
  real AOUT;
  logic READY;
  int misses = 0;

  lerix_ctrl controller (.*);

  lerix_model #(
      .C1(C1), .C2(C2), .C_INPUT(C_INPUT), .GAIN(GAIN), .TAU_PR(TAU_PR), .SWING(SWING),
      .C_CELL(C_CELL), .I_LEAK(I_LEAK), .LATCH_G1(LATCH_G1), .LATCH_G2(LATCH_G2),
      .LATCH_G3(LATCH_G3), .ENC(ENC), .T_WAKE(T_WAKE), .TAU_WRITE(TAU_WRITE)
  ) channel (.*);

  // Clock, first edge half a BX after start
  initial begin
    #(BX / 2);
    forever begin
      CLK = 1'b1;
      #(BX / 2);
      CLK = 1'b0;
      #(BX / 2);
    end
  end

  always @(posedge MISS) misses++;

  // Edge n of a pattern comes n BX after its edge 0
  realtime origin;

  task automatic at(input int edge_number, input real delay);
    #(origin + edge_number * BX + delay - $realtime);
  endtask

  // The reread deck's pattern, counted from the edge after RST_N falls: a hit of +charge after
  // edge 31 and -charge after edge 32, a trigger at edge 40 with LAT 8 (the charged sample) and
  // one at edge 53 with LAT 22 (an empty sample). Each step is AOUT 5 ns before the edge after
  // LR opens and 5 ns before the edge after LS opens.
  task automatic pattern(input real charge, output real level_step, output real empty_step);
    real base1, held1, base2, held2;

    @(posedge CLK);
    origin = $realtime + BX;
    at(0, -42.0);
    RST_N = 1'b0;
    PD = 1'b1;
    TRIG = 1'b0;
    LAT = 5'd8;
    at(0, 52.0);
    RST_N = 1'b1;
    at(2, 59.7);
    PD = 1'b0;
    at(31, 10.5);
    channel.inject(charge * 1e-15);
    at(32, 10.5);
    channel.inject(-charge * 1e-15);
    at(39, 20.0);
    TRIG = 1'b1;
    at(40, 20.0);
    TRIG = 1'b0;
    at(42, -5.0);
    base1 = AOUT;
    at(45, 20.0);
    LAT = 5'd22;
    at(47, -5.0);
    held1 = AOUT;
    at(52, 20.0);
    TRIG = 1'b1;
    at(53, 20.0);
    TRIG = 1'b0;
    at(55, -5.0);
    base2 = AOUT;
    at(60, -5.0);
    held2 = AOUT;
    level_step = held1 - base1;
    empty_step = held2 - base2;
  endtask

  initial begin
    real level, empty, charge;

    pattern(4.0, level, empty);
    $display("step_level_mv = %.6g", level * 1e3);
    $display("step_empty_mv = %.6g", empty * 1e3);
    if (misses == 0) $display("gain_mv_fc = %.6g", (level - empty) * 1e3 / 4.0);

    for (int point = 0; point < SWEEP_POINTS; point++) begin
      charge = SWEEP_FROM + (SWEEP_TO - SWEEP_FROM) * point / (SWEEP_POINTS - 1);
      pattern(charge, level, empty);
      $display("transfer %.6g %.6g", charge, (level - empty) * 1e3);
    end
    $display("misses = %0d", misses);
    $finish;
  end

endmodule
