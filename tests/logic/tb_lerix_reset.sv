// Reset test for lerix_ctrl: every output bit known at every clock edge after reset
`timescale 1ns / 1ps

module tb_lerix_reset;

  localparam int NWAKE = 14;
  localparam real BX = 96.15;
  localparam real SETTLE = 1.0;
  localparam real MAX_TIME = 200.0e3;

  // The pins stay unknown until the reset is applied, as at power-up
  logic CLK = 1'b0;
  logic RST_N, PD, TRIG, HIRANGE;
  logic [4:0] LAT;
  logic IS, SR, CS, RS, SOFT, LS, LR, CLAMP, VALID, MISS, BUSY;
  logic [31:0] WL;

  lerix_ctrl #(.NWAKE(NWAKE)) dut (.*);

  wire [42:0] outputs = {IS, SR, CS, RS, SOFT, LS, LR, CLAMP, VALID, MISS, BUSY, WL};

  // Clock, stopped low
  bit clock_on = 1'b0;

  always begin
    #(BX / 2);
    if (clock_on) CLK = 1'b1;
    #(BX / 2);
    CLK = 1'b0;
  end

  // Output check on both clock edges
  bit checking = 1'b0;
  int output_checks = 0;
  int unknown_outputs = 0;
  int edge_count = 0;

  task automatic check_outputs(input string where);
    int unknown_bits;

    unknown_bits = 0;
    for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) unknown_bits++;
    output_checks++;
    unknown_outputs += unknown_bits;
    if (unknown_bits != 0)
      $display("FAIL %s, edge %0d (%.3f us): %0d unknown output bits, expected none, got %b",
               where, edge_count, $realtime * 1e-3, unknown_bits, outputs);
  endtask

  always @(CLK) begin
    if (CLK === 1'b1) edge_count++;
    #(SETTLE);
    if (checking) check_outputs(CLK ? "after a rising edge" : "after a falling edge");
  end

  // The registers must start unknown, or the test proves nothing
  task automatic check_start();
    bit unknown;

    unknown = dut.reset_meta === 'x && dut.reset_done === 'x && dut.awake_meta === 'x
              && dut.awake === 'x && dut.write_pointer === 'x && dut.mode === 'x
              && dut.step === 'x && dut.read_address === 'x && dut.cell_valid === 'x
              && dut.IS === 'x && dut.SR === 'x && dut.c2_out === 'x && dut.RS === 'x
              && dut.SOFT === 'x && dut.LS === 'x && dut.LR === 'x && dut.CLAMP === 'x
              && dut.WL === 'x
              && dut.writing === 'x && dut.VALID === 'x && dut.MISS === 'x && dut.BUSY === 'x;
    if (!unknown) begin
      $display("FAIL start: every lerix_ctrl register expected unknown, got a known bit");
      $fatal(1, "lerix_ctrl registers do not start unknown");
    end
  endtask

  // Stimulus, changed in the middle of a BX
  task automatic wait_bx(input int count);
    repeat (count) @(negedge CLK);
  endtask

  task automatic run_inputs(input int count);
    for (int k = 0; k < count; k++) begin
      TRIG = k % 3 == 0 || k % 7 == 1;
      LAT = 5'((k * 11) % 32);
      if (k % 40 == 20) HIRANGE = ~HIRANGE;
      @(negedge CLK);
    end
    TRIG = 1'b0;
  endtask

  initial begin
    #(SETTLE);
    check_start();

    // Reset and PD applied with the clock running
    TRIG = 1'b0;
    HIRANGE = 1'b0;
    LAT = 5'd8;
    RST_N = 1'b0;
    PD = 1'b1;
    checking = 1'b1;
    clock_on = 1'b1;
    wait_bx(4);

    // Release as the benches do: RST_N first, PD two BX later
    RST_N = 1'b1;
    wait_bx(2);
    PD = 1'b0;
    run_inputs(120);

    // PD pulse with the clock running
    PD = 1'b1;
    run_inputs(5);
    PD = 1'b0;
    run_inputs(80);

    // PD pulse with the clock stopped
    clock_on = 1'b0;
    #200;
    PD = 1'b1;
    #(SETTLE);
    check_outputs("PD high, clock stopped");
    #300;
    PD = 1'b0;
    #(SETTLE);
    check_outputs("PD released, clock stopped");
    #200;
    clock_on = 1'b1;
    wait_bx(1);
    run_inputs(80);

    $display("output_checks = %0d", output_checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #(MAX_TIME);
    $display("FAIL reset test timed out at %.3f us", $realtime * 1e-3);
    $fatal(1, "tb_lerix_reset timed out");
  end

endmodule
