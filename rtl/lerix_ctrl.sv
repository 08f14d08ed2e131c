// This controller sequences the Lerix pipeline and preamplifier switches from the BX clock. In
// write, the pointer steps through the 32 cells every BX and the selected word line stores the
// preamplifier level, while a valid flag marks each cell that holds a whole write. An accepted
// trigger runs the 12-BX re-read of the cell written LAT BX earlier. Power-down or reset holds
// the core in hard reset and clamps every cell to VCM until a synchronised release, then waits
// NWAKE BX and runs the same soft-reset steps that end a re-read.

// The wake-up wait is 14 BX so that the common mode, still recovering from the windup while the
// biases come up, is back at its own level when RS opens. The inputs keep whatever common mode RS
// leaves them, and the pseudo-resistors turn that difference into a differential offset.
module lerix_ctrl #(
    parameter int NWAKE = 14
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        TRIG,
    input  logic [4:0]  LAT,
    input  logic        HIRANGE,
    output logic        IS,
    output logic        SR,
    output logic        CS,
    output logic        RS,
    output logic        SOFT,
    output logic        LS,
    output logic        LR,
    output logic        CLAMP,
    output logic [31:0] WL,
    output logic        VALID,
    output logic        MISS,
    output logic        BUSY
);

  localparam int STEP_MAX = (NWAKE > 11) ? NWAKE : 11;
  localparam int STEP_BITS = $clog2(STEP_MAX + 1);

  typedef enum logic [1:0] {
    WRITE = 2'd0,
    READ  = 2'd1,
    WAKE  = 2'd2
  } mode_t;

  // Reset synchroniser for the write pointer
  logic reset_meta, reset_done;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_meta <= 1'b0;
      reset_done <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_done <= reset_meta;
    end
  end

  // Power-down synchroniser
  logic run_request, awake_meta, awake;

  assign run_request = RST_N & ~PD;

  always_ff @(posedge CLK or negedge run_request) begin
    if (!run_request) begin
      awake_meta <= 1'b0;
      awake      <= 1'b0;
    end else begin
      awake_meta <= 1'b1;
      awake      <= awake_meta;
    end
  end

  // Write pointer
  // The pointer counts every BX, in power-down too, so a latency always means the same time
  // offset. Only RST_N clears it.
  logic [4:0] write_pointer, next_pointer;

  assign next_pointer = write_pointer + 5'd1;

  always_ff @(posedge CLK or negedge reset_done) begin
    if (!reset_done) write_pointer <= 5'd0;
    else write_pointer <= next_pointer;
  end

  // Trigger decision
  mode_t mode, next_mode;
  logic [STEP_BITS-1:0] step, next_step;
  logic [31:0] cell_valid;
  logic [4:0] read_address, trigger_address;
  logic writing, accept;

  assign trigger_address = write_pointer - LAT;
  assign accept = TRIG && mode == WRITE && LAT != 5'd0 && cell_valid[trigger_address];

  // Sequencer
  // READ steps are the BX numbers of a re-read (1 to 11). A wake-up counts NWAKE steps and then
  // joins the re-read at step 8. BX 12 is the first BX of WRITE, with its word line held low.
  always_comb begin
    next_mode = mode;
    next_step = step;
    case (mode)
      WRITE: begin
        if (accept) begin
          next_mode = READ;
          next_step = STEP_BITS'(1);
        end
      end
      READ: begin
        if (step == STEP_BITS'(11)) next_mode = WRITE;
        else next_step = step + STEP_BITS'(1);
      end
      default: begin
        if (step == STEP_BITS'(NWAKE)) begin
          next_mode = READ;
          next_step = STEP_BITS'(8);
        end else begin
          next_step = step + STEP_BITS'(1);
        end
      end
    endcase
  end

  // Pointer and address decoders
  logic [31:0] next_cell, read_cell;

  always_comb begin
    next_cell = '0;
    read_cell = '0;
    next_cell[next_pointer] = 1'b1;
    read_cell[read_address] = 1'b1;
  end

  // Registered outputs
  logic read_phase, write_next, read_lines, c2_out, next_valid;

  assign read_phase = next_mode == READ;
  assign write_next = next_mode == WRITE && mode == WRITE;
  assign read_lines = read_phase && next_step >= STEP_BITS'(4) && next_step <= STEP_BITS'(6);

  always_comb begin
    next_valid = VALID;
    if (read_phase && next_step == STEP_BITS'(1)) next_valid = 1'b0;
    if (read_phase && next_step == STEP_BITS'(6)) next_valid = 1'b1;
  end

  // Every word line is closed with the bus clamp until the first edge after the release. The
  // clamp then holds the bus alone through the wake-up and each soft reset, and opens as IS
  // closes, so the first write finds the bus at VCM and not where the re-read or the clamp's
  // own release left it.
  always_ff @(posedge CLK or negedge awake) begin
    if (!awake) begin
      mode         <= WAKE;
      step         <= STEP_BITS'(1);
      read_address <= 5'd0;
      IS           <= 1'b0;
      SR           <= 1'b0;
      c2_out       <= 1'b0;
      RS           <= 1'b1;
      SOFT         <= 1'b0;
      LS           <= 1'b0;
      LR           <= 1'b1;
      CLAMP        <= 1'b1;
      WL           <= '1;
      writing      <= 1'b0;
      VALID        <= 1'b0;
      BUSY         <= 1'b1;
    end else begin
      mode    <= next_mode;
      step    <= next_step;
      if (accept) read_address <= trigger_address;
      IS      <= next_mode == WRITE;
      SR      <= read_phase && next_step <= STEP_BITS'(6);
      c2_out  <= read_phase && next_step <= STEP_BITS'(6);
      RS      <= next_mode == WAKE
                 || (read_phase && (next_step == STEP_BITS'(1) || next_step == STEP_BITS'(7)));
      SOFT    <= read_phase && next_step >= STEP_BITS'(8);
      LS      <= read_phase && next_step <= STEP_BITS'(5);
      LR      <= next_mode == WAKE || (read_phase && next_step <= STEP_BITS'(2));
      CLAMP   <= next_mode == WAKE || (read_phase && next_step >= STEP_BITS'(8));
      WL      <= ({32{write_next}} & next_cell) | ({32{read_lines}} & read_cell);
      writing <= write_next;
      VALID   <= next_valid;
      BUSY    <= next_mode != WRITE;
    end
  end

  // Refused triggers
  // MISS is reset with the pointer, not with awake, so a trigger in power-down or in the
  // wake-up synchroniser's two BX is refused like one while BUSY. accept is low outside WRITE.
  always_ff @(posedge CLK or negedge reset_done) begin
    if (!reset_done) MISS <= 1'b0;
    else MISS <= TRIG && !accept;
  end

  // Cell valid flags
  // A flag is set when its word line falls after a whole write BX and cleared when the pointer
  // comes back to the cell, written or not. The re-read cell is also cleared at BX 7, because
  // the re-read took its charge.
  logic clear_read;

  assign clear_read = read_phase && next_step == STEP_BITS'(7);

  always_ff @(posedge CLK or negedge awake) begin
    if (!awake) cell_valid <= '0;
    else
      cell_valid <= ({32{writing}} & WL)
                    | (cell_valid & ~next_cell & ~({32{clear_read}} & read_cell));
  end

  // C2 follows HIRANGE even with the clock stopped
  assign CS = HIRANGE & ~c2_out;

endmodule
