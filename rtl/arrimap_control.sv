// Calibration sequence: chopped readings of every unary cell at fm and 2fm, the sort and the rank load.
module arrimap_control (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         calibrate,
  input  logic         lo_sync,          // 25 MHz from the LO source, in both LO modes
  output logic         lo_sel,           // LO at 2fm
  output logic         sense_start,
  output logic [3:0]   sense_cell,
  output logic         sense_harmonic,
  output logic         sense_chop,
  input  logic         sense_done,
  input  logic         sense_error,
  input  logic         sense_saturated,
  input  logic [7:0]   count_ip,
  input  logic [7:0]   count_in,
  input  logic [7:0]   count_qp,
  input  logic [7:0]   count_qn,
  output logic         sort_start,
  output logic [659:0] vectors,          // v[j][d] in bits 11*(4j+d)+10:11*(4j+d)
  input  logic         sort_done,
  input  logic [59:0]  sort_ranks,
  output logic         rank_valid,
  output logic [59:0]  rank_table,
  input  logic         rank_error,
  output logic         busy,
  output logic         done,
  output logic         error
);

  // The LO source needs up to 1 us to settle after lo_sel moves. We wait 1.5 us, then ask for
  // eight lo_sync periods of exactly four clocks in a row within a further 2.56 us.
  localparam int SETTLE_CLOCKS = 150;
  localparam int LOCK_PERIODS = 8;
  localparam int LOCK_TIMEOUT = 256;
  localparam int LO_PERIOD = 4;

  typedef enum logic [3:0] {IDLE, SETTLE, LOCK, MEASURE, READ, SORT, LOAD, CHECK, FAIL,
                            FINISH} state_t;

  state_t              state;
  logic [8:0]          timer;
  logic [3:0]          target;      // cell under test
  logic                harmonic;
  logic                chop;
  logic [2:0]          sync_q;
  logic                sync_rise;
  logic [2:0]          period;
  logic [3:0]          good_periods;
  logic signed [10:0]  vector [15][4];
  logic signed [8:0]   in_phase, quadrature;
  logic [59:0]         natural;

  // LO SYNC EDGE
  always_ff @(posedge clk) begin
    if (!rst_n) sync_q <= '0;
    else        sync_q <= {sync_q[1:0], lo_sync};
  end

  assign sync_rise = sync_q[1] & ~sync_q[2];

  // READING DIFFERENCES
  assign in_phase   = 9'(count_ip) - 9'(count_in);
  assign quadrature = 9'(count_qp) - 9'(count_qn);

  always_comb
    for (int j = 0; j < 15; j++) begin
      natural[4*j +: 4] = 4'(j);
      for (int d = 0; d < 4; d++) vectors[11*(4*j + d) +: 11] = vector[j][d];
    end

  // SEQUENCE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      target       <= '0;
      harmonic     <= 1'b0;
      chop         <= 1'b0;
      period       <= '0;
      good_periods <= '0;
      lo_sel       <= 1'b0;
      sense_start  <= 1'b0;
      sort_start   <= 1'b0;
      rank_valid   <= 1'b0;
      rank_table   <= '0;
      done         <= 1'b0;
      error        <= 1'b0;
      for (int j = 0; j < 15; j++)
        for (int d = 0; d < 4; d++) vector[j][d] <= '0;
    end else begin
      sense_start <= 1'b0;
      sort_start  <= 1'b0;
      rank_valid  <= 1'b0;

      case (state)
        IDLE: if (calibrate) begin
          done     <= 1'b0;
          error    <= 1'b0;
          target   <= '0;
          harmonic <= 1'b0;
          chop     <= 1'b0;
          timer    <= '0;
          state    <= SETTLE;
        end

        SETTLE: begin
          timer <= timer + 9'd1;
          if (timer == 9'(SETTLE_CLOCKS - 1)) begin
            timer        <= '0;
            period       <= '0;
            good_periods <= '0;
            state        <= LOCK;
          end
        end

        // Periods are counted between rising edges, so a stopped, slow or fast LO never locks.
        LOCK: begin
          timer <= timer + 9'd1;
          if (period != 3'd7) period <= period + 3'd1;
          if (sync_rise) begin
            period <= 3'd1;
            if (period == 3'(LO_PERIOD)) good_periods <= good_periods + 4'd1;
            else                        good_periods <= '0;
          end
          if (good_periods == 4'(LOCK_PERIODS)) begin
            sense_start <= 1'b1;
            state       <= MEASURE;
          end else if (timer == 9'(LOCK_TIMEOUT - 1)) begin
            state <= FAIL;
          end
        end

        // The sensing sequence takes start in the clock after this one and clears its done.
        MEASURE: state <= READ;

        // A plain reading stores p - n, the chopped reading after it subtracts its own.
        READ: if (sense_done) begin
          if (sense_error || sense_saturated) begin
            state <= FAIL;
          end else begin
            vector[target][2*harmonic]     <= chop ? vector[target][2*harmonic] - 11'(in_phase)
                                                 : 11'(in_phase);
            vector[target][2*harmonic + 1] <= chop ? vector[target][2*harmonic + 1] - 11'(quadrature)
                                                 : 11'(quadrature);
            chop <= ~chop;
            if (!chop) begin
              sense_start <= 1'b1;
              state       <= MEASURE;
            end else if (target != 4'd14) begin
              target      <= target + 4'd1;
              sense_start <= 1'b1;
              state       <= MEASURE;
            end else if (!harmonic) begin
              target   <= '0;
              harmonic <= 1'b1;
              lo_sel   <= 1'b1;
              timer    <= '0;
              state    <= SETTLE;
            end else begin
              lo_sel     <= 1'b0;
              sort_start <= 1'b1;
              state      <= SORT;
            end
          end
        end

        SORT: if (sort_done) begin
          rank_table <= sort_ranks;
          rank_valid <= 1'b1;
          state      <= LOAD;
        end

        // The decoder answers a load in the clock after it.
        LOAD: state <= CHECK;

        CHECK: begin
          error <= rank_error;
          done  <= 1'b1;
          state <= IDLE;
        end

        // Natural order goes back in, whatever an earlier calibration had loaded.
        FAIL: begin
          lo_sel     <= 1'b0;
          rank_table <= natural;
          rank_valid <= 1'b1;
          state      <= FINISH;
        end

        FINISH: begin
          error <= 1'b1;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign busy           = state != IDLE;
  assign sense_cell     = target;
  assign sense_harmonic = harmonic;
  assign sense_chop     = chop;

endmodule
