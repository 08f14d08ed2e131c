// Self-checking testbench for lerix_ctrl against a BX-level reference model
`timescale 1ns / 1ps

module tb_lerix_ctrl;

  localparam int NWAKE = 14;
  localparam real HALF_PERIOD = 48.075;
  localparam int HISTORY = 4096;

  logic CLK = 1'b0;
  logic RST_N, PD, TRIG, HIRANGE;
  logic [4:0] LAT;
  logic IS, SR, CS, RS, SOFT, LS, LR, CLAMP, VALID, MISS, BUSY;
  logic [31:0] WL;

  lerix_ctrl #(.NWAKE(NWAKE)) dut (.*);

  wire [42:0] outputs = {IS, SR, CS, RS, SOFT, LS, LR, CLAMP, VALID, MISS, BUSY, WL};

  // Clock
  // The clock stops low, so a stopped clock never leaves a pending edge.
  bit run_clock = 1'b0;

  always begin
    #(HALF_PERIOD);
    if (run_clock) CLK = 1'b1;
    #(HALF_PERIOD);
    CLK = 1'b0;
  end

  // Scoreboard
  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  function automatic void pass_fail(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 40) $display("FAIL at %0t: %s", $realtime, what);
    end
  endfunction

  // Reference model
  typedef enum int {
    S_SLEEP,
    S_WAKE,
    S_READ,
    S_WRITE
  } model_state_t;

  model_state_t m_state = S_SLEEP;
  int m_bx = 0;
  int m_wp = 0;
  int m_ra = 0;
  int m_reset_edges = 0;
  int m_run_edges = 0;
  bit m_valid_out = 1'b0;
  bit m_miss = 1'b0;
  bit m_cell_valid[32];

  function automatic void model_sleep(input bit pointer_reset);
    m_state = S_SLEEP;
    m_bx = 0;
    m_run_edges = 0;
    m_valid_out = 1'b0;
    foreach (m_cell_valid[i]) m_cell_valid[i] = 1'b0;
    if (pointer_reset) begin
      m_wp = 0;
      m_reset_edges = 0;
      m_miss = 1'b0;
    end
  endfunction

  function automatic void model_edge();
    int wp_before, ra;
    bit accept, writable;

    // MISS shares the pointer's reset, so a trigger in PD or before the wake-up is refused too
    wp_before = m_wp;
    if (RST_N) begin
      if (m_reset_edges >= 2) begin
        m_wp = (m_wp + 1) % 32;
        m_miss = TRIG;
      end else begin
        m_reset_edges++;
      end
    end
    if (!RST_N || PD) return;

    if (m_run_edges < 2) begin
      m_run_edges++;
      if (m_run_edges == 2) begin
        m_state = S_WAKE;
        m_bx = 1;
      end
      return;
    end

    // The cell of the ending BX keeps a valid sample only if it was written for the whole BX
    m_cell_valid[wp_before] = m_state == S_WRITE;

    writable = m_state == S_WRITE || (m_state == S_READ && m_bx == 12);
    ra = (wp_before - int'(LAT) + 32) % 32;
    accept = TRIG && writable && LAT != 0 && m_cell_valid[ra];
    m_miss = TRIG && !accept;

    if (accept) begin
      m_state = S_READ;
      m_bx = 1;
      m_ra = ra;
      m_valid_out = 1'b0;
    end else begin
      case (m_state)
        S_READ: begin
          if (m_bx == 12) m_state = S_WRITE;
          else m_bx++;
        end
        S_WAKE: begin
          if (m_bx == NWAKE) begin
            m_state = S_READ;
            m_bx = 8;
          end else begin
            m_bx++;
          end
        end
        default: ;
      endcase
    end

    if (m_state == S_READ && m_bx == 6) m_valid_out = 1'b1;
    if (m_state == S_READ && m_bx == 7) m_cell_valid[m_ra] = 1'b0;
  endfunction

  // Every word line stays closed with the clamp until the first edge after the release, which is
  // the edge after the model enters S_WAKE
  function automatic logic [42:0] model_outputs();
    bit is_on, sr_on, c2_out, rs_on, soft_on, ls_on, lr_on, clamp_on, busy;
    logic [31:0] lines;

    {is_on, sr_on, c2_out, rs_on, soft_on, ls_on, lr_on, clamp_on, busy} = '0;
    lines = '0;
    case (m_state)
      S_SLEEP: begin
        {rs_on, lr_on, clamp_on, busy} = 4'b1111;
        lines = '1;
      end
      S_WAKE: begin
        {rs_on, lr_on, clamp_on, busy} = 4'b1111;
        if (m_bx == 1) lines = '1;
      end
      S_WRITE: begin
        is_on = 1'b1;
        lines[m_wp] = 1'b1;
      end
      S_READ: begin
        busy = m_bx != 12;
        is_on = m_bx == 12;
        sr_on = m_bx <= 6;
        c2_out = m_bx <= 6;
        rs_on = m_bx == 1 || m_bx == 7;
        ls_on = m_bx <= 5;
        lr_on = m_bx <= 2;
        soft_on = m_bx >= 8 && m_bx <= 11;
        clamp_on = soft_on;
        if (m_bx >= 4 && m_bx <= 6) lines[m_ra] = 1'b1;
      end
      default: ;
    endcase
    return {is_on, sr_on, HIRANGE & ~c2_out, rs_on, soft_on, ls_on, lr_on, clamp_on, m_valid_out,
            m_miss, busy, lines};
  endfunction

  always @(RST_N or PD) begin
    if (RST_N === 1'b0 || PD === 1'b1) model_sleep(RST_N === 1'b0);
  end

  // Comparison against the model
  int bx_count = 0;
  int written_cell[HISTORY];
  int expected_read[HISTORY];
  logic expected_cs[HISTORY];

  initial begin
    foreach (written_cell[i]) written_cell[i] = -1;
    foreach (expected_read[i]) expected_read[i] = -1;
    foreach (expected_cs[i]) expected_cs[i] = 1'bx;
  end

  function automatic int one_hot_index(input logic [31:0] lines);
    int index = -1;
    for (int i = 0; i < 32; i++) begin
      if (lines[i] === 1'b1) begin
        if (index >= 0) return -2;
        index = i;
      end
    end
    return index;
  endfunction

  function automatic void compare(input string where);
    logic [42:0] expected;

    expected = model_outputs();
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      pass_fail(1'b0, $sformatf("%s: unknown output %b", where, outputs));
    end else begin
      pass_fail(outputs === expected,
                $sformatf("%s: outputs %b, model %b", where, outputs, expected));
    end
  endfunction

  always @(posedge CLK) begin
    model_edge();
    bx_count++;
    #30;
    compare($sformatf("BX %0d", bx_count));
    if (bx_count < HISTORY) begin
      written_cell[bx_count] = IS ? one_hot_index(WL) : -1;
      if (expected_read[bx_count] >= 0)
        pass_fail(WL === 32'b1 << expected_read[bx_count],
                  $sformatf("BX %0d: WL %h, expected cell %0d", bx_count, WL,
                            expected_read[bx_count]));
      if (expected_cs[bx_count] !== 1'bx)
        pass_fail(CS === expected_cs[bx_count],
                  $sformatf("BX %0d: CS %b, expected %b", bx_count, CS, expected_cs[bx_count]));
    end
  end

  // Stimulus helpers
  task automatic wait_bx(input int count);
    repeat (count) @(negedge CLK);
  endtask

  // A trigger is held for one BX from the falling edge where it is called, so calls in a row
  // give triggers in consecutive BX. An accepted trigger schedules the word line of the cell
  // written LAT BX before the trigger BX for BX 4 to 6, taken from the word lines seen so far
  // rather than from the model.
  task automatic trigger(input int latency, input bit expect_accept, input string name);
    int trigger_bx, source_bx;

    trigger_bx = bx_count;
    TRIG = 1'b1;
    LAT = latency[4:0];
    if (expect_accept) begin
      source_bx = trigger_bx - latency;
      pass_fail(source_bx > 0 && written_cell[source_bx] >= 0,
                $sformatf("%s: no cell written %0d BX before the trigger", name, latency));
      if (source_bx > 0)
        for (int bx = 4; bx <= 6; bx++) expected_read[trigger_bx + bx] = written_cell[source_bx];
    end

    @(negedge CLK);
    TRIG = 1'b0;
    if (expect_accept)
      pass_fail(BUSY && RS && SR && !MISS && !IS,
                $sformatf("%s: trigger not accepted (BUSY %b MISS %b)", name, BUSY, MISS));
    else
      pass_fail(MISS === 1'b1 && (BUSY || IS),
                $sformatf("%s: trigger not refused, MISS %b", name, MISS));
  endtask

  // The release is counted from the falling edge where it happens, so the first rising edge
  // is edge 1. Two edges go to the synchroniser, then NWAKE BX with RS and LR closed. The word
  // lines, closed on the clamped bus, open at edge 3, and the clamp opens as IS closes.
  task automatic check_wakeup(input string name);
    int soft_edge, is_edge, write_edge, open_edge, release_edge, edge_index;
    bit closed, clamped;

    soft_edge = -1;
    is_edge = -1;
    write_edge = -1;
    open_edge = -1;
    release_edge = -1;
    closed = 1'b1;
    clamped = 1'b1;
    for (edge_index = 1; edge_index <= NWAKE + 10; edge_index++) begin
      @(posedge CLK);
      #30;
      if (soft_edge < 0 && SOFT) soft_edge = edge_index;
      if (soft_edge < 0 && !(RS && LR)) closed = 1'b0;
      if (is_edge < 0 && IS) is_edge = edge_index;
      if (open_edge < 0 && WL == 0) open_edge = edge_index;
      if (open_edge < 0 && WL !== '1) clamped = 1'b0;
      if (open_edge < 0 && !CLAMP) clamped = 1'b0;
      if (release_edge < 0 && !CLAMP) release_edge = edge_index;
      if (write_edge < 0 && IS && WL != 0) write_edge = edge_index;
    end
    pass_fail(closed, $sformatf("%s: RS or LR opened before SOFT", name));
    pass_fail(clamped, $sformatf("%s: a word line or the clamp opened before edge 3", name));
    pass_fail(open_edge == 3, $sformatf("%s: word lines open at edge %0d", name, open_edge));
    pass_fail(release_edge == NWAKE + 6,
              $sformatf("%s: clamp opens at edge %0d", name, release_edge));
    pass_fail(soft_edge == NWAKE + 2, $sformatf("%s: SOFT at edge %0d", name, soft_edge));
    pass_fail(is_edge == NWAKE + 6, $sformatf("%s: IS at edge %0d", name, is_edge));
    pass_fail(write_edge == NWAKE + 7, $sformatf("%s: first WL at edge %0d", name, write_edge));
    @(negedge CLK);
  endtask

  task automatic check_power_down(input string name);
    pass_fail(!$isunknown(outputs), $sformatf("%s: unknown output %b", name, outputs));
    pass_fail({IS, SR, RS, SOFT, LS, LR, CLAMP, VALID, MISS, BUSY, WL}
              === {10'b0010011001, 32'hffffffff}
              && CS === HIRANGE,
              $sformatf("%s: outputs %b", name, outputs));
  endtask

  // Test sequence
  int first_bx, wraps, previous;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    RST_N = 1'b0;
    PD = 1'b0;
    TRIG = 1'b0;
    HIRANGE = 1'b0;
    LAT = 5'd5;

    // Reset with the clock stopped
    #20;
    check_power_down("reset, clock stopped");
    compare("reset, clock stopped");
    HIRANGE = 1'b1;
    #5;
    check_power_down("reset, HIRANGE high");
    HIRANGE = 1'b0;

    // Reset release and wake-up
    run_clock = 1'b1;
    wait_bx(3);
    RST_N = 1'b1;
    check_wakeup("wake after reset");
    wait_bx(2);

    // Pointer wrap
    // Every BX of plain writing moves the word line by one cell, modulo 32.
    first_bx = bx_count;
    wraps = 0;
    previous = written_cell[bx_count];
    wait_bx(75);
    for (int bx = first_bx + 1; bx <= bx_count; bx++) begin
      pass_fail(written_cell[bx] == (previous + 1) % 32,
                $sformatf("wrap: BX %0d wrote cell %0d after %0d", bx, written_cell[bx], previous));
      if (written_cell[bx] == 0) wraps++;
      previous = written_cell[bx];
    end
    pass_fail(wraps >= 2, $sformatf("wrap: pointer wrapped %0d times", wraps));

    // Latency 1 and 31
    trigger(1, 1'b1, "LAT 1");
    wait_bx(45);
    trigger(31, 1'b1, "LAT 31");
    wait_bx(12);

    // Refused triggers
    trigger(0, 1'b0, "LAT 0");
    wait_bx(3);
    pass_fail(!BUSY && IS, "LAT 0: writing stopped");
    trigger(5, 1'b0, "cell of BX 12");
    wait_bx(40);

    // Back-to-back triggers
    // BUSY falls in BX 12, so a trigger sampled at the end of BX 12 is taken like any trigger
    // in write. Its latency decides: the cells of BX 1 to 12 are invalid, the cell written just
    // before the first trigger is not.
    trigger(20, 1'b1, "first of a pair");
    wait_bx(3);
    trigger(7, 1'b0, "trigger in BX 4");
    wait_bx(6);
    trigger(20, 1'b0, "trigger in BX 11");
    trigger(12, 1'b1, "trigger 12 BX after the first");
    wait_bx(11);
    trigger(5, 1'b0, "trigger 12 BX after, cell of the dead time");
    wait_bx(40);
    trigger(20, 1'b1, "first of a pair, latency 20");
    wait_bx(11);
    trigger(25, 1'b1, "trigger 12 BX after, latency 25");
    wait_bx(40);

    // The same sample twice
    trigger(10, 1'b1, "first read of a sample");
    wait_bx(19);
    trigger(30, 1'b0, "second read of the same sample");
    trigger(30, 1'b1, "read of the next sample");
    wait_bx(40);

    // HIRANGE high
    // C2 must be out from BX 1 to BX 6 and back from BX 7 on, while RS is closed.
    HIRANGE = 1'b1;
    wait_bx(2);
    for (int bx = 0; bx <= 13; bx++) expected_cs[bx_count + bx] = !(bx >= 1 && bx <= 6);
    trigger(8, 1'b1, "HIRANGE high");
    wait_bx(20);

    // Power-down with the clock stopped
    run_clock = 1'b0;
    #200;
    PD = 1'b1;
    #1;
    check_power_down("PD, clock stopped");
    HIRANGE = 1'b0;
    #1;
    check_power_down("PD, HIRANGE low");
    #300;
    PD = 1'b0;
    #1;
    check_power_down("PD released, clock stopped");
    #200;
    run_clock = 1'b1;
    check_wakeup("wake after PD");
    trigger(25, 1'b0, "cell written before PD");
    wait_bx(3);
    trigger(15, 1'b0, "cell of the wake-up");

    // Power-down during a re-read with the clock running
    // HIRANGE is high, so CS must return as soon as PD clears the sequencer. Triggers in PD
    // and in the two BX of the wake-up synchroniser must each give MISS.
    wait_bx(10);
    HIRANGE = 1'b1;
    trigger(3, 1'b1, "re-read cut by PD");
    wait_bx(3);
    #10;
    PD = 1'b1;
    #1;
    check_power_down("PD in a re-read");
    for (int bx = bx_count; bx < bx_count + 4; bx++) expected_read[bx] = -1;
    wait_bx(3);
    trigger(4, 1'b0, "PD high, clock running");
    trigger(9, 1'b0, "PD high, next BX");
    wait_bx(2);
    PD = 1'b0;
    fork
      check_wakeup("wake after PD in a re-read");
      begin
        trigger(6, 1'b0, "first BX after PD falls");
        trigger(7, 1'b0, "second BX after PD falls");
      end
    join
    HIRANGE = 1'b0;
    wait_bx(40);
    trigger(15, 1'b1, "first re-read after the PD cycle");
    wait_bx(20);

    // Reset while writing
    // RST_N holds MISS low, so a trigger in reset is dropped without it.
    #10;
    RST_N = 1'b0;
    #1;
    check_power_down("reset while writing");
    wait_bx(1);
    TRIG = 1'b1;
    wait_bx(2);
    TRIG = 1'b0;
    pass_fail(MISS === 1'b0, $sformatf("trigger in reset: MISS %b", MISS));
    wait_bx(1);
    RST_N = 1'b1;
    check_wakeup("wake after reset while writing");
    wait_bx(35);
    trigger(31, 1'b1, "LAT 31 after reset");
    wait_bx(15);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lerix_ctrl bench failed");
    $finish(0);
  end

  initial begin
    #2_000_000;
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "bench timed out");
  end

endmodule
