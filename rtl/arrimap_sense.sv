// Sensing sequence for one unary cell against the reference cell, with its four slope counters.
module arrimap_sense (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [3:0]  cell_index,
  input  logic        lo_sync,     // 25 MHz from the LO source
  input  logic        harmonic,    // reading at 2fm, for the chopped drive's shift
  input  logic        chop,        // second reading of a chopped pair
  input  logic [3:0]  cmp,         // VIP, VIN, VQP, VQN decisions
  input  logic [19:0] d_in,        // cell data from the decoder
  output logic [19:0] d,
  output logic [19:0] sel,
  output logic        sense_en,
  output logic        ramp_rst,
  output logic        busy,
  output logic        done,
  output logic        saturated,
  output logic        error,
  output logic [7:0]  count_ip,
  output logic [7:0]  count_in,
  output logic [7:0]  count_qp,
  output logic [7:0]  count_qn
);

  localparam int REFERENCE = 15;
  localparam int WAKE_CLOCKS = 16;
  localparam int SYNC_TIMEOUT = 64;
  localparam int TOGGLE_CLOCKS = 100;

  typedef enum logic [2:0] {IDLE, WAKE, SYNC, TOGGLE, CONVERT, FINISH} state_t;

  state_t      state;
  logic [7:0]  timer;
  logic [1:0]  phase;
  logic [3:0]  cell_q;
  logic        harmonic_q;
  logic        chop_q;
  logic [1:0]  drive_phase;
  logic [3:0]  hit;
  logic [7:0]  count [4];
  logic [2:0]  sync_q;
  logic        sync_rise;
  logic        drive;

  // LO SYNC EDGE
  // Two flops resynchronise lo_sync, so the drive phase has a fixed latency to the LO.
  always_ff @(posedge clk) begin
    if (!rst_n) sync_q <= '0;
    else        sync_q <= {sync_q[1:0], lo_sync};
  end

  assign sync_rise = sync_q[1] & ~sync_q[2];

  // SEQUENCE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      phase      <= '0;
      cell_q     <= '0;
      harmonic_q <= 1'b0;
      chop_q     <= 1'b0;
      hit        <= '0;
      for (int i = 0; i < 4; i++) count[i] <= '0;
      done       <= 1'b0;
      saturated  <= 1'b0;
      error      <= 1'b0;
    end else begin
      phase <= phase + 2'd1;

      case (state)
        IDLE: if (start) begin
          done       <= 1'b0;
          saturated  <= 1'b0;
          error      <= 1'b0;
          hit        <= '0;
          for (int i = 0; i < 4; i++) count[i] <= '0;
          if (cell_index > 4'd14) begin
            error <= 1'b1;
            done  <= 1'b1;
          end else begin
            cell_q     <= cell_index;
            harmonic_q <= harmonic;
            chop_q     <= chop;
            timer      <= '0;
            state      <= WAKE;
          end
        end

        WAKE: begin
          timer <= timer + 8'd1;
          if (timer == 8'(WAKE_CLOCKS - 1)) begin
            timer <= '0;
            state <= SYNC;
          end
        end

        SYNC: begin
          timer <= timer + 8'd1;
          if (sync_rise) begin
            phase <= '0;
            timer <= '0;
            state <= TOGGLE;
          end else if (timer == 8'(SYNC_TIMEOUT - 1)) begin
            error <= 1'b1;
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        TOGGLE: begin
          timer <= timer + 8'd1;
          if (timer == 8'(TOGGLE_CLOCKS - 1)) begin
            timer <= '0;
            state <= CONVERT;
          end
        end

        // The conversion ends once all four comparators have flipped, or after 256 counts.
        CONVERT: begin
          timer <= timer + 8'd1;
          hit   <= hit | cmp;
          for (int i = 0; i < 4; i++)
            if (!hit[i] && cmp[i]) begin
              count[i] <= timer;
            end else if (!hit[i] && timer == 8'd255) begin
              count[i] <= 8'd255;
            end
          if (timer == 8'd255 || &(hit | cmp)) state <= FINISH;
        end

        FINISH: begin
          for (int i = 0; i < 4; i++)
            if (count[i] == 8'd0 || count[i] == 8'd255) saturated <= 1'b1;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // CELL DRIVE AND SELECT
  // The cell under test is high for phases 1 and 2 after the LO edge and the reference is its complement.
  // A chopped reading moves the drive by half a period of the frequency read: two clocks (swapped
  // polarity) at fm, but one clock at 2fm, where a swap is a whole period and would cancel the signal.
  assign drive_phase = phase - (chop_q ? (harmonic_q ? 2'd1 : 2'd2) : 2'd0);
  assign drive = (drive_phase == 2'd1) || (drive_phase == 2'd2);

  always_comb begin
    d = d_in;
    d[REFERENCE] = 1'b1;
    sel = '0;
    sel[REFERENCE] = 1'b1;
    if (sense_en) begin
      sel[cell_q] = 1'b1;
      if (state == TOGGLE || state == CONVERT) begin
        d[cell_q]    = drive;
        d[REFERENCE] = ~drive;
      end else begin
        d[cell_q] = 1'b0;
      end
    end
  end

  // STATUS
  assign sense_en = state == WAKE || state == SYNC || state == TOGGLE || state == CONVERT;
  assign ramp_rst = state != CONVERT;
  assign busy     = state != IDLE;
  assign count_ip = count[0];
  assign count_in = count[1];
  assign count_qp = count[2];
  assign count_qn = count[3];

endmodule
