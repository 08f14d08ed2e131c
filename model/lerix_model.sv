// Real-number model of the Lerix channel: preamplifier, pipeline, latch and follower, driven by the
// controller's switch lines. Charge enters through inject(). The preamplifier integrates it on its
// feedback capacitance with the OTA's finite gain, the pseudo-resistor decays it while the write
// path is closed, and each cell keeps the level its word line last held, less the part of the last
// steps still settling, with its own capacitance, leakage and write noise. A re-read moves the cell
// charge back onto C1, and the latch takes that step against the baseline it held when LR opened.
`timescale 1ns / 1ps

module lerix_model #(
    parameter real C1 = 300e-15,            // feedback capacitance, F
    parameter real C2 = 300e-15,            // high-range capacitance, F
    parameter real C_INPUT = 12.0e-12,      // input node to ground, strip included, F
    parameter real GAIN = 5000.0,           // OTA open-loop differential gain
    parameter real TAU_PR = 22e-6,          // pseudo-resistor R.C1, s
    parameter real SWING = 0.8,             // differential output bound, V
    parameter real C_CELL = 700e-15,        // cell capacitance a side, F
    parameter real I_LEAK = 0.0,            // cell differential leakage, A (positive lowers the level)
    parameter real LATCH_G1 = -0.88,        // latch and follower: AOUT step against core step
    parameter real LATCH_G2 = 0.0,          // per V
    parameter real LATCH_G3 = 0.0,          // per V^2
    parameter real ENC = 0.0,               // write noise, electrons rms
    parameter real T_WAKE = 0.5e-6,         // bias settling after PD falls, s
    parameter real TAU_WRITE = 0.0,         // write settling, s (0 settles at once)
    parameter int SEED = 1
) (
    input  logic        PD,
    input  logic        IS,
    input  logic        SR,
    input  logic        CS,
    input  logic        RS,
    input  logic        SOFT,
    input  logic        LS,
    input  logic        LR,
    input  logic        CLAMP,
    input  logic [31:0] WL,
    output real         AOUT,               // AOUTP - AOUTN step against the latch baseline, V
    output logic        READY               // biases settled since PD last fell
);

  localparam real ELECTRON = 1.602176634e-19;

  // Channel state
  real level = 0.0;                         // OUTP - OUTN, V
  real level_time = 0.0;                    // s
  real lag = 0.0;                           // injected step not yet on the output at lag_time, V
  real lag_time = 0.0;                      // s
  real c2_level = 0.0;                      // level that C2 kept when switched out
  real baseline = 0.0;                      // level when LR opened
  real held = 0.0;                          // latch output step

  // Per-cell state; a testbench may give each cell its own capacitance and leakage
  real cell_level[32];
  real cell_time[32];
  real cell_capacitance[32];
  real cell_leakage[32];

  // Previous switch state, for edges
  logic pd_was = 1'b1, is_was = 1'b0, sr_was = 1'b0, cs_was = 1'b0, rs_was = 1'b1;
  logic [31:0] wl_was = '0;
  integer seed = SEED;

  initial begin
    for (int k = 0; k < 32; k++) begin
      cell_level[k] = 0.0;
      cell_time[k] = 0.0;
      cell_capacitance[k] = C_CELL;
      cell_leakage[k] = I_LEAK;
    end
    AOUT = 0.0;
    READY = 1'b0;
  end

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  function automatic real feedback();
    return CS ? C1 + C2 : C1;
  endfunction

  function automatic real bounded(input real value);
    if (value > SWING) return SWING;
    if (value < -SWING) return -SWING;
    return value;
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  // Write: Q = C1 (vin - vout) + C_INPUT vin with vout = -GAIN vin
  function automatic real write_step(input real charge);
    real capacitance = feedback();
    return charge / (capacitance + (capacitance + C_INPUT) / GAIN);
  endfunction

  // Re-read: the cell plate joins the virtual ground, so its charge leaves on C1
  function automatic real reread_step(input real sample, input real capacitance);
    return -capacitance * sample / (C1 + (C1 + C_INPUT + capacitance) / GAIN);
  endfunction

  // Latch divider and follower over the swing
  function automatic real latch(input real step);
    return LATCH_G1 * step + LATCH_G2 * step * step + LATCH_G3 * step * step * step;
  endfunction

  // Pseudo-resistor decay over the time since the last event, under the switches of that time
  task automatic decay_to(input real time_now);
    if (is_was && !rs_was && !pd_was)
      level = level * $exp(-(time_now - level_time) / (TAU_PR * (cs_was ? C1 + C2 : C1) / C1));
    level_time = time_now;
  endtask

  // First-order write settling: each injected step reaches the output with TAU_WRITE
  function automatic real unsettled(input real time_now);
    if (TAU_WRITE <= 0.0) return 0.0;
    return lag * $exp(-(time_now - lag_time) / TAU_WRITE);
  endfunction

  task automatic store(input int k, input real time_now);
    cell_level[k] = level - unsettled(time_now) + write_step(ENC * ELECTRON * gaussian());
    cell_time[k] = time_now;
  endtask

  function automatic real cell_now(input int k, input real time_now);
    return cell_level[k] - cell_leakage[k] * (time_now - cell_time[k]) / cell_capacitance[k];
  endfunction

  // The latch tracks the level while LR holds its baseline, and keeps its step once LS opens
  task automatic follow();
    if (LR) begin
      baseline = level;
      held = 0.0;
    end else if (LS) begin
      held = latch(level - baseline);
    end
    AOUT = held;
  endtask

  // Charge from the strip
  task automatic inject(input real charge);
    real time_now = now();
    real previous;
    decay_to(time_now);
    if (!PD && !RS && !SOFT) begin
      previous = level;
      level = bounded(level + write_step(charge));
      lag = unsettled(time_now) + level - previous;
      lag_time = time_now;
    end
    follow();
  endtask

  // Switch events
  // The controller moves several lines on one clock edge. The model waits 1 ps so that it sees
  // them all together, and lets a cell store the level it held before the edge.
  always @(PD or IS or SR or CS or RS or SOFT or LS or LR or CLAMP or WL) begin
    #0.001;
    update();
  end

  task automatic update();
    real time_now = now();
    decay_to(time_now);

    // Cells leaving the write path keep the level
    for (int k = 0; k < 32; k++)
      if (is_was && wl_was[k] && !(IS && WL[k])) store(k, time_now);

    if (PD) level = 0.0;

    // The bus clamp holds every connected cell at VCM on both plates
    for (int k = 0; k < 32; k++)
      if (CLAMP && WL[k]) begin
        cell_level[k] = 0.0;
        cell_time[k] = time_now;
      end

    // C2 leaves with its own charge and comes back sharing it
    if (cs_was && !CS) c2_level = level;
    if (!cs_was && CS) level = (C1 * level + C2 * c2_level) / (C1 + C2);

    // Hard and soft reset; the hard reset also clears C2 while it is in
    if (RS || SOFT) level = 0.0;
    if (RS && CS) c2_level = 0.0;
    if (PD || RS || SOFT) lag = 0.0;

    // Re-read of a newly connected cell
    for (int k = 0; k < 32; k++)
      if (SR && !IS && WL[k] && !(sr_was && wl_was[k])) begin
        level = bounded(level + reread_step(cell_now(k, time_now), cell_capacitance[k]));
        cell_level[k] = 0.0;
        cell_time[k] = time_now;
      end

    follow();

    pd_was = PD;
    is_was = IS;
    sr_was = SR;
    cs_was = CS;
    rs_was = RS;
    wl_was = WL;
  endtask

  // Wake-up
  // READY rises T_WAKE after PD falls, unless PD comes back first.
  always @(posedge PD) READY = 1'b0;

  initial forever begin
    @(negedge PD);
    fork
      #(T_WAKE * 1e9) READY = 1'b1;
      @(posedge PD);
    join_any
    disable fork;
  end

endmodule
