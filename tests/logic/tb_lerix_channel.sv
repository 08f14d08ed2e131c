// Self-checking testbench for lerix_ctrl driving the real-number channel model
`timescale 1ns / 1ps

module tb_lerix_channel;

  // Channel model parameters
  localparam real C1 = 300e-15;
  localparam real C2 = 300e-15;
  localparam real C_INPUT = 12.0e-12;
  localparam real GAIN = 5000.0;
  localparam real TAU_PR = 22e-6;
  localparam real C_CELL = 700e-15;
  localparam real LATCH_G1 = -0.88;
  localparam real ENC = 1500.0;
  localparam real T_WAKE = 0.5e-6;
  localparam int SEED = 11;

  localparam int NWAKE = 14;
  localparam real BX = 96.15;
  localparam real HIT_DELAY = 20.0;
  localparam real CHECK_DELAY = 40.0;
  localparam real SIGMAS = 4.0;
  localparam real ELECTRON = 1.602176634e-19;
  localparam real MAX_TIME = 1.0e6;
  localparam int HISTORY = 64;

  logic CLK = 1'b0;
  logic RST_N = 1'b0, PD = 1'b1, TRIG = 1'b0, HIRANGE = 1'b0;
  logic [4:0] LAT = 5'd1;
  logic IS, SR, CS, RS, SOFT, LS, LR, CLAMP, VALID, MISS, BUSY;
  logic [31:0] WL;
  real AOUT;
  logic READY;

  lerix_ctrl #(.NWAKE(NWAKE)) controller (.*);

  lerix_model #(
      .C1(C1), .C2(C2), .C_INPUT(C_INPUT), .GAIN(GAIN), .TAU_PR(TAU_PR), .C_CELL(C_CELL),
      .LATCH_G1(LATCH_G1), .ENC(ENC), .T_WAKE(T_WAKE), .SEED(SEED)
  ) channel (.*);

  // Expected re-read gain, AOUT over input charge (V/C)
  // A hit Q gives Q / (CF + (CF + C_INPUT) / GAIN) on the write feedback CF, which is C1 + C2 in
  // high range. The re-read moves the cell's charge onto C1 alone, with C_CELL added to the input
  // node, and the latch and follower scale the step by LATCH_G1, which inverts it back.
  function automatic real expected_gain(input bit high_range);
    real feedback, write_gain, reread_gain;

    feedback = high_range ? C1 + C2 : C1;
    write_gain = 1.0 / (feedback + (feedback + C_INPUT) / GAIN);
    reread_gain = C_CELL / (C1 + (C1 + C_INPUT + C_CELL) / GAIN);
    return -LATCH_G1 * reread_gain * write_gain;
  endfunction

  // Clock and BX count
  // The clock stops low, so a stopped clock never leaves a pending edge. BX n follows edge n.
  bit clock_on = 1'b0;
  int bx = 0;

  always begin
    #(BX / 2);
    if (clock_on) CLK = 1'b1;
    #(BX / 2);
    CLK = 1'b0;
  end

  // Scoreboard
  int passed = 0;
  int failed = 0;

  function automatic void check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endfunction

  function automatic string when();
    return $sformatf("BX %0d (%.3f us)", bx, $realtime * 1e-3);
  endfunction

  // Hits since the level was last reset, fC and ns
  real hit_charge[$];
  real hit_time[$];

  function automatic real level_charge();
    real sum = 0.0;
    foreach (hit_charge[i]) sum += hit_charge[i];
    return sum;
  endfunction

  // What the pseudo-resistor has taken from the level by time_now, on the shortest R.C1
  function automatic real level_decay(input real time_now);
    real sum = 0.0;
    foreach (hit_charge[i])
      sum += hit_charge[i] * (1.0 - $exp(-(time_now - hit_time[i]) * 1e-9 / TAU_PR));
    return sum < 0.0 ? -sum : sum;
  endfunction

  // Sample history, one slot a BX
  bit sample_valid[HISTORY];
  bit sample_read[HISTORY];
  bit sample_high[HISTORY];
  real sample_charge[HISTORY];
  real sample_decay[HISTORY];
  int sample_cell[HISTORY];

  function automatic int slot(input int number);
    return ((number % HISTORY) + HISTORY) % HISTORY;
  endfunction

  // Reference sequence
  // ASLEEP covers PD, reset and the two synchroniser edges. A trigger there is refused with MISS
  // like one while busy, except in reset and the first two edges after RST_N rises, where MISS
  // is held low. HOLD is the wake-up wait. READ counts BX 1 to 11 of a re-read, and a wake-up
  // joins it at BX 8. WRITE step 12 is the first BX of writing, whose word line stays low.
  typedef enum {
    ASLEEP,
    HOLD,
    READ,
    WRITE
  } phase_t;

  phase_t phase = ASLEEP;
  int step = 0;
  int reset_edges = 0;
  int release_edges = 0;
  int read_sample = 0;
  int read_latency = 0;
  bit bx_writes = 1'b0;
  bit expect_valid = 1'b0;
  bit expect_miss = 1'b0;
  bit expect_busy = 1'b1;
  bit level_due = 1'b0;
  real held_aout = 0.0;

  // Coverage
  int reads_at_latency[32];
  int positive_reads = 0, negative_reads = 0, empty_reads = 0, high_range_reads = 0;
  int back_to_back_reads = 0, busy_misses = 0, invalid_misses = 0, second_read_misses = 0;
  int asleep_misses = 0;
  int wakeups = 0, laps = 0;

  function automatic void go_asleep(input bit pointer_reset);
    phase = ASLEEP;
    step = 0;
    release_edges = 0;
    bx_writes = 1'b0;
    expect_valid = 1'b0;
    expect_busy = 1'b1;
    if (pointer_reset) begin
      reset_edges = 0;
      expect_miss = 1'b0;
    end
    level_due = 1'b0;
    foreach (sample_valid[i]) sample_valid[i] = 1'b0;
    hit_charge.delete();
    hit_time.delete();
  endfunction

  always @(posedge PD) go_asleep(1'b0);
  always @(negedge RST_N) go_asleep(1'b1);

  // Close the BX that ends at this edge
  function automatic void end_bx(input int number);
    int k = slot(number);

    sample_valid[k] = bx_writes;
    sample_read[k] = 1'b0;
    sample_high[k] = HIRANGE;
    sample_charge[k] = level_charge();
    sample_decay[k] = level_decay($realtime);
  endfunction

  // Step the reference over one clock edge, with the inputs it samples
  function automatic void advance();
    int target;
    bit accept;

    if (RST_N && reset_edges < 3) reset_edges++;
    if (!RST_N || PD) begin
      go_asleep(!RST_N);
      expect_miss = reset_edges > 2 && TRIG;
      if (expect_miss) asleep_misses++;
      return;
    end
    release_edges++;

    target = bx - 1 - int'(LAT);
    accept = TRIG && phase == WRITE && LAT != 5'd0 && sample_valid[slot(target)];
    expect_miss = reset_edges > 2 && TRIG && !accept;

    if (expect_miss) begin
      if (phase == ASLEEP) asleep_misses++;
      else if (phase != WRITE) busy_misses++;
      else if (sample_read[slot(target)]) second_read_misses++;
      else invalid_misses++;
    end

    if (accept) begin
      if (step == 12) back_to_back_reads++;
      phase = READ;
      step = 1;
      read_sample = target;
      read_latency = LAT;
      sample_valid[slot(target)] = 1'b0;
      sample_read[slot(target)] = 1'b1;
      expect_valid = 1'b0;
    end else begin
      case (phase)
        ASLEEP:
        if (release_edges == 2) phase = HOLD;
        HOLD:
        if (release_edges == NWAKE + 2) begin
          phase = READ;
          step = 8;
          wakeups++;
        end
        READ:
        if (step == 11) begin
          phase = WRITE;
          step = 12;
        end else begin
          step++;
        end
        default: step = 0;
      endcase
    end

    if (phase == READ && step == 6) begin
      expect_valid = 1'b1;
      level_due = 1'b1;
    end
    expect_busy = phase != WRITE;
    bx_writes = phase == WRITE && step == 0;

    // RS, SOFT and PD empty the feedback capacitance in every BX outside writing
    if (phase != WRITE) begin
      hit_charge.delete();
      hit_time.delete();
    end
  endfunction

  function automatic int one_hot(input logic [31:0] lines);
    int index = -1;
    for (int i = 0; i < 32; i++)
      if (lines[i] === 1'b1) begin
        if (index >= 0) return -2;
        index = i;
      end
    return index;
  endfunction

  // Re-read level against the charge written into the sample
  function automatic void check_level();
    int k;
    real charge, gain, expected, tolerance;
    string range;

    k = slot(read_sample);
    range = "low";
    if (sample_high[k]) range = "high";
    charge = sample_charge[k];
    gain = expected_gain(sample_high[k]);
    expected = gain * charge * 1e-15;
    tolerance = (gain < 0.0 ? -gain : gain) * (SIGMAS * ENC * ELECTRON + sample_decay[k] * 1e-15);
    check(AOUT >= expected - tolerance && AOUT <= expected + tolerance,
          $sformatf({"%s: re-read of BX %0d (LAT %0d, cell %0d, %s range), ",
                     "AOUT expected %.3f +- %.3f mV, got %.3f mV"},
                    when(), read_sample, read_latency, sample_cell[k], range, expected * 1e3,
                    tolerance * 1e3, AOUT * 1e3));

    reads_at_latency[read_latency]++;
    if (sample_high[k]) high_range_reads++;
    if (charge > 2.0) positive_reads++;
    else if (charge < -2.0) negative_reads++;
    else if (charge > -0.5 && charge < 0.5) empty_reads++;
  endfunction

  // Outputs of the BX, 40 ns after its edge
  int previous_line = -1;

  function automatic void check_bx();
    int line;

    check(VALID === expect_valid,
          $sformatf("%s: VALID expected %b, got %b", when(), expect_valid, VALID));
    check(MISS === expect_miss,
          $sformatf("%s: MISS expected %b, got %b", when(), expect_miss, MISS));
    check(BUSY === expect_busy,
          $sformatf("%s: BUSY expected %b, got %b", when(), expect_busy, BUSY));

    // The latch keeps its step from VALID until the next accepted trigger
    if (level_due) begin
      level_due = 1'b0;
      check_level();
      held_aout = AOUT;
    end else if (expect_valid) begin
      check(AOUT == held_aout,
            $sformatf("%s: held AOUT expected %.3f mV, got %.3f mV", when(), held_aout * 1e3,
                      AOUT * 1e3));
    end

    line = bx_writes ? one_hot(WL) : -1;
    sample_cell[slot(bx)] = line;
    if (line == 0 && previous_line == 31) laps++;
    previous_line = line;
  endfunction

  always @(posedge CLK) begin
    end_bx(bx);
    bx++;
    advance();
    #(CHECK_DELAY);
    check_bx();
  end

  // Outputs while the clock is stopped
  task automatic check_now(input string name);
    check(VALID === expect_valid && MISS === expect_miss && BUSY === expect_busy,
          $sformatf("%s at %.3f us: VALID MISS BUSY expected %b%b%b, got %b%b%b", name,
                    $realtime * 1e-3, expect_valid, expect_miss, expect_busy, VALID, MISS, BUSY));
  endtask

  // Hits
  // Every BX of writing takes a hit. Hits come in pairs, +Q then -Q in the next BX, so the level
  // returns near zero, and the pairs alternate in sign. A reset of the level leaves any open
  // pair behind.
  real magnitudes[10] = '{3.0, 12.0, 18.0, 5.0, 7.0, 15.0, 20.0, 9.0, 4.0, 11.0};
  bit hits_on = 1'b0;
  bit pair_open = 1'b0;
  real pair_charge = 0.0;
  int pairs = 0;

  always @(posedge CLK) begin
    real charge;

    #(HIT_DELAY);
    if (phase != WRITE) pair_open = 1'b0;
    else if (hits_on) begin
      if (pair_open) begin
        charge = -pair_charge;
        pair_open = 1'b0;
      end else begin
        charge = (pairs % 2 == 0 ? 1.0 : -1.0) * magnitudes[pairs % 10];
        pair_charge = charge;
        pair_open = 1'b1;
        pairs++;
      end
      channel.inject(charge * 1e-15);
      hit_charge.push_back(charge);
      hit_time.push_back($realtime);
    end
  end

  // Stimulus helpers
  // Every helper starts and ends in the middle of a BX, on a falling clock edge.
  task automatic wait_bx(input int count);
    repeat (count) @(negedge CLK);
  endtask

  // A trigger is held over the edge that ends the current BX and reads the sample written LAT BX
  // before it. The reference must agree with the intent of the sequence below.
  task automatic trigger(input int latency, input bit expect_read, input string name);
    bit read;

    read = phase == WRITE && latency != 0 && sample_valid[slot(bx - latency)];
    check(read == expect_read,
          $sformatf("%s: %s, the sequence expects a %s, the reference gives a %s", name, when(),
                    expect_read ? "re-read" : "refusal", read ? "re-read" : "refusal"));
    TRIG = 1'b1;
    LAT = latency[4:0];
    @(negedge CLK);
    TRIG = 1'b0;
  endtask

  // Wait for a sample of the wanted sign (0 for an empty one) LAT BX back, then trigger
  task automatic trigger_on(input int latency, input int sign, input string name);
    real charge;
    bit found;

    for (int wait_count = 0; wait_count < 100; wait_count++) begin
      charge = sample_charge[slot(bx - latency)];
      found = phase == WRITE && sample_valid[slot(bx - latency)];
      if (sign > 0) found &= charge > 2.0;
      else if (sign < 0) found &= charge < -2.0;
      else found &= charge > -0.5 && charge < 0.5;
      if (found) break;
      @(negedge CLK);
    end
    check(found, $sformatf("%s: %s, a sample of sign %0d expected within 100 BX, got none", name,
                           when(), sign));
    if (found) trigger(latency, 1'b1, name);
  endtask

  // Count edges from the release of PD or RST_N to the first BX of writing
  task automatic wake_up(input string name);
    int edges = 0;

    while (edges < 40) begin
      @(posedge CLK);
      edges++;
      #(CHECK_DELAY + 1.0);
      if (BUSY === 1'b0) break;
    end
    check(edges == NWAKE + 6,
          $sformatf("%s: %s, writing expected %0d edges after the release, got %0d", name, when(),
                    NWAKE + 6, edges));
    check(READY === 1'b1, $sformatf("%s: %s, channel READY expected 1 as writing resumes, got %b",
                                    name, when(), READY));
    @(negedge CLK);
  endtask

  function automatic void cover_count(input string what, input int count, input int least);
    check(count >= least, $sformatf("coverage: %s expected at least %0d, got %0d", what, least,
                                    count));
  endfunction

  // Test sequence
  int first_laps;

  initial begin
    // Reset and wake-up, RST_N released ahead of PD
    clock_on = 1'b1;
    wait_bx(3);
    RST_N = 1'b1;
    wait_bx(2);
    PD = 1'b0;
    hits_on = 1'b1;
    wake_up("wake after reset");

    // The first BX of writing holds no sample, the next one does
    wait_bx(5);
    trigger(5, 1'b0, "first BX after the wake-up");
    trigger(5, 1'b1, "first sample after the wake-up");

    // Every latency, hits of both signs
    for (int latency = 1; latency <= 31; latency++)
      trigger_on(latency, latency % 2 ? 1 : -1, $sformatf("LAT %0d", latency));

    // Empty samples
    trigger_on(3, 0, "empty sample, LAT 3");
    trigger_on(18, 0, "empty sample, LAT 18");

    // Back-to-back triggers
    // A trigger in BX 12 is taken like any trigger in write, and only samples written up to
    // the previous trigger BX are valid then.
    wait_bx(30);
    trigger_on(2, 1, "first of three");
    wait_bx(11);
    trigger(13, 1'b1, "second of three, in BX 12");
    wait_bx(11);
    trigger(24, 1'b1, "third of three, in BX 12, sample of the first trigger BX");
    wait_bx(11);
    trigger(11, 1'b0, "in BX 12, sample of the dead time");
    trigger(13, 1'b0, "next BX, the third trigger BX, which was BX 12 of the second");

    // Triggers while BUSY
    wait_bx(30);
    trigger_on(9, -1, "accepted before the busy ones");
    trigger(9, 1'b0, "busy, in BX 1");
    wait_bx(2);
    trigger(20, 1'b0, "busy, in BX 4");
    wait_bx(1);
    trigger(20, 1'b0, "busy, in BX 6");
    wait_bx(3);
    trigger(25, 1'b0, "busy, in BX 10");
    trigger(25, 1'b0, "busy, in BX 11");

    // Triggers on invalid samples
    wait_bx(3);
    trigger(5, 1'b0, "sample of the dead time");
    trigger(4, 1'b0, "sample of BX 12");
    trigger(4, 1'b1, "first sample after the dead time");
    wait_bx(20);

    // The same sample twice
    trigger_on(6, 1, "first read of a sample");
    wait_bx(11);
    trigger(18, 1'b0, "second read of that sample, in BX 12");
    wait_bx(3);
    trigger(22, 1'b0, "second read of that sample, later");
    trigger(22, 1'b1, "read of the next sample");
    wait_bx(20);

    // Pointer wrap
    // Four laps of writing without a trigger, then samples from across the wrap.
    first_laps = laps;
    wait_bx(140);
    check(laps - first_laps >= 4,
          $sformatf("wrap: %s, four laps of the pointer expected, got %0d", when(),
                    laps - first_laps));
    trigger_on(31, 1, "after four laps, LAT 31");
    trigger_on(17, -1, "after four laps, LAT 17");
    trigger_on(1, 1, "after four laps, LAT 1");

    // High range
    // HIRANGE only moves while C2 is out for a re-read, so C2 comes back under RS empty.
    trigger_on(4, -1, "switch to high range");
    HIRANGE = 1'b1;
    trigger_on(4, 1, "high range, LAT 4");
    trigger_on(13, -1, "high range, LAT 13");
    trigger_on(31, 1, "high range, LAT 31");
    trigger_on(7, 0, "high range, empty sample");
    wait_bx(11);
    trigger(13, 1'b1, "high range, back to back");
    HIRANGE = 1'b0;
    trigger_on(8, 1, "low range again");

    // Power-down with the clock stopped
    wait_bx(20);
    clock_on = 1'b0;
    #200;
    PD = 1'b1;
    #1;
    check_now("PD high, clock stopped");
    #1000;
    check_now("PD high, clock stopped, later");
    PD = 1'b0;
    #1;
    check_now("PD released, clock stopped");
    #300;
    clock_on = 1'b1;
    wake_up("wake after PD, clock stopped");
    trigger(20, 1'b0, "sample written before PD");
    wait_bx(4);
    trigger(5, 1'b0, "first BX after the wake-up");
    trigger(5, 1'b1, "first sample after the wake-up");

    // Power-down in a re-read with the clock running
    // Triggers in PD and in the two BX after PD falls, before the controller is awake, must
    // each give MISS.
    wait_bx(20);
    trigger_on(10, -1, "re-read cut by PD");
    wait_bx(2);
    PD = 1'b1;
    wait_bx(2);
    trigger(5, 1'b0, "during PD");
    trigger(12, 1'b0, "during PD, next BX");
    wait_bx(2);
    PD = 1'b0;
    fork
      wake_up("wake after PD in a re-read");
      begin
        trigger(8, 1'b0, "first BX after PD falls");
        trigger(8, 1'b0, "second BX after PD falls");
      end
    join
    trigger(3, 1'b0, "sample of the wake-up");
    trigger(19, 1'b0, "sample of the PD time");
    trigger(30, 1'b0, "sample written before PD");
    wait_bx(10);
    trigger_on(10, 1, "first read after the PD cycle");

    // Reset while writing
    // The pointer restarts from cell 0 while the cells still hold charge from before, which only
    // the valid flags keep out of a re-read.
    wait_bx(30);
    RST_N = 1'b0;
    wait_bx(1);
    trigger(5, 1'b0, "in reset, no MISS");
    wait_bx(1);
    RST_N = 1'b1;
    wake_up("wake after reset while writing");
    trigger(25, 1'b0, "sample written before the reset");
    trigger_on(20, -1, "LAT 20 after the reset");
    trigger_on(31, 1, "LAT 31 after the reset");
    wait_bx(15);

    // Coverage
    for (int latency = 1; latency <= 31; latency++)
      check(reads_at_latency[latency] > 0,
            $sformatf("coverage: re-reads at LAT %0d expected, got none", latency));
    cover_count("positive samples re-read", positive_reads, 10);
    cover_count("negative samples re-read", negative_reads, 10);
    cover_count("empty samples re-read", empty_reads, 3);
    cover_count("high-range re-reads", high_range_reads, 5);
    cover_count("re-reads from BX 12", back_to_back_reads, 3);
    cover_count("triggers refused while busy", busy_misses, 5);
    cover_count("triggers refused on invalid samples", invalid_misses, 8);
    cover_count("second reads refused", second_read_misses, 2);
    cover_count("triggers refused in PD or before the wake-up", asleep_misses, 4);
    cover_count("wake-ups", wakeups, 4);

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish(0);
  end

  // A run that overstays prints no summary
  initial begin
    #(MAX_TIME);
    $display("FAIL bench timed out at %.3f us", $realtime * 1e-3);
    $fatal(1, "tb_lerix_channel timed out");
  end

endmodule
