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
  output logic         sort_align,       // sorter store back to cell 0, dimension 0
  output logic         store_write,      // one word of v into the sorter's store
  output logic         store_skip,       // the store's word left as it is
  output logic [10:0]  store_data,
  output logic         sort_start,
  input  logic         sort_busy,
  input  logic         sort_done,
  input  logic [59:0]  sort_ranks,
  output logic         rank_valid,
  output logic [59:0]  rank_table,
  input  logic         rank_error,
  output logic         busy,             // a flop, as it steers the sensing requests
  output logic         done,
  output logic         error
);

  // The LO source needs up to 1 us to settle after lo_sel moves. We wait 1.5 us, then ask for
  // eight lo_sync periods of exactly four clocks in a row within a further 2.56 us.
  localparam int SETTLE_CLOCKS = 150;
  localparam int LOCK_TIMEOUT = 256;
  localparam int LO_PERIOD = 4;

  typedef enum logic [3:0] {IDLE, SETTLE, LOCK, MEASURE, READ, ACCUMULATE, WRITE, NEXT, SORT, LOAD,
                            CHECK, FAIL, FINISH} state_t;

  (* fsm_encoding = "one-hot" *)
  state_t              state;
  logic [8:0]          timer;          // counts down, expired follows it to zero a clock later
  logic                expired;
  logic [3:0]          target;         // cell under test
  logic                harmonic;
  logic                chop;
  logic [2:0]          sync_q;
  logic                sync_rise;
  logic [2:0]          period;
  logic [3:0]          good_periods;   // bit 3 set once eight periods are seen
  logic [59:0]         natural;
  logic                use_natural;    // the next load gives natural order, not the sorter's
  logic [10:0]         in_phase, quadrature;   // v of I and Q, accumulated serially
  logic [7:0]          in_phase_count, quadrature_count;
  logic                in_phase_carry, quadrature_carry;
  logic                second_pass, subtract;
  logic [3:0]          bit_index;
  logic                last_bit;       // bit_index is 10, decoded a clock ahead
  logic [1:0]          word;
  logic                in_phase_sum, quadrature_sum, in_phase_augend, quadrature_augend;

  // LO SYNC EDGE
  always_ff @(posedge clk) begin
    if (!rst_n) sync_q <= '0;
    else        sync_q <= {sync_q[1:0], lo_sync};
  end

  assign sync_rise = sync_q[1] & ~sync_q[2];

  assign natural = 60'hedcba9876543210;

  // SERIAL ACCUMULATION
  // v = (p - n) plain - (p - n) chopped, one count a pass, least significant bit first: the plain
  // reading adds p and subtracts n, the chopped one subtracts p and adds n. The first pass of a
  // plain reading starts from zero.
  assign in_phase_augend   = (!chop && !second_pass) ? 1'b0 : in_phase[0];
  assign quadrature_augend = (!chop && !second_pass) ? 1'b0 : quadrature[0];
  assign in_phase_sum      = in_phase_augend ^ in_phase_count[0] ^ subtract ^ in_phase_carry;
  assign quadrature_sum    = quadrature_augend ^ quadrature_count[0] ^ subtract ^ quadrature_carry;

  // SEQUENCE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      expired      <= 1'b0;
      target       <= '0;
      harmonic     <= 1'b0;
      chop         <= 1'b0;
      period       <= '0;
      good_periods <= '0;
      lo_sel       <= 1'b0;
      sense_start  <= 1'b0;
      sort_align   <= 1'b0;
      store_write  <= 1'b0;
      store_skip   <= 1'b0;
      store_data   <= '0;
      sort_start   <= 1'b0;
      rank_valid   <= 1'b0;
      use_natural  <= 1'b1;
      busy         <= 1'b0;
      done         <= 1'b0;
      error        <= 1'b0;
      in_phase         <= '0;
      quadrature       <= '0;
      in_phase_count   <= '0;
      quadrature_count <= '0;
      in_phase_carry   <= 1'b0;
      quadrature_carry <= 1'b0;
      second_pass      <= 1'b0;
      subtract         <= 1'b0;
      bit_index        <= '0;
      last_bit         <= 1'b0;
      word             <= '0;
    end else begin
      last_bit    <= bit_index == 4'd9;
      timer       <= timer - 9'd1;
      expired     <= timer == 9'd1;
      sense_start <= 1'b0;
      sort_align  <= 1'b0;
      store_write <= 1'b0;
      store_skip  <= 1'b0;
      sort_start  <= 1'b0;
      rank_valid  <= 1'b0;

      case (state)
        // The fm batch waits for lock too, because a calibration started right after one that failed
        // at 2fm finds the LO still returning to fm.
        IDLE: if (calibrate) begin
          busy       <= 1'b1;
          done       <= 1'b0;
          error      <= 1'b0;
          target     <= '0;
          harmonic   <= 1'b0;
          chop       <= 1'b0;
          timer      <= 9'(SETTLE_CLOCKS);
          expired    <= 1'b0;
          sort_align <= 1'b1;
          state      <= SETTLE;
        end

        SETTLE: if (expired) begin
          timer        <= 9'(LOCK_TIMEOUT);
          expired      <= 1'b0;
          period       <= '0;
          good_periods <= '0;
          state        <= LOCK;
        end

        // Periods are counted between rising edges, so a stopped, slow or fast LO never locks.
        LOCK: begin
          if (period != 3'd7) period <= period + 3'd1;
          if (sync_rise) begin
            period <= 3'd1;
            if (period != 3'(LO_PERIOD))  good_periods <= '0;
            else if (!good_periods[3])    good_periods <= good_periods + 4'd1;
          end
          if (good_periods[3] && !sort_busy) begin
            sense_start <= 1'b1;
            state       <= MEASURE;
          end else if (expired) begin
            state <= FAIL;
          end
        end

        // The sensing sequence takes start in the clock after this one and clears its done.
        MEASURE: state <= READ;

        READ: if (sense_done) begin
          if (sense_error || sense_saturated) begin
            state <= FAIL;
          end else begin
            in_phase_count   <= count_ip;
            quadrature_count <= count_qp;
            in_phase_carry   <= chop;
            quadrature_carry <= chop;
            subtract         <= chop;
            second_pass      <= 1'b0;
            bit_index        <= '0;
            state            <= ACCUMULATE;
          end
        end

        ACCUMULATE: begin
          in_phase         <= {in_phase_sum, in_phase[10:1]};
          quadrature       <= {quadrature_sum, quadrature[10:1]};
          in_phase_carry   <= (in_phase_augend & (in_phase_count[0] ^ subtract))
                              | (in_phase_augend & in_phase_carry)
                              | ((in_phase_count[0] ^ subtract) & in_phase_carry);
          quadrature_carry <= (quadrature_augend & (quadrature_count[0] ^ subtract))
                              | (quadrature_augend & quadrature_carry)
                              | ((quadrature_count[0] ^ subtract) & quadrature_carry);
          in_phase_count   <= in_phase_count >> 1;
          quadrature_count <= quadrature_count >> 1;
          bit_index        <= bit_index + 4'd1;
          if (last_bit) begin
            bit_index <= '0;
            if (!second_pass) begin
              in_phase_count   <= count_in;
              quadrature_count <= count_qn;
              in_phase_carry   <= ~chop;
              quadrature_carry <= ~chop;
              subtract         <= ~chop;
              second_pass      <= 1'b1;
            end else if (!chop) begin
              chop        <= 1'b1;
              sense_start <= 1'b1;
              state       <= MEASURE;
            end else begin
              word  <= '0;
              state <= WRITE;
            end
          end
        end

        // Four words a cell pass the store: I and Q at fm are written in the fm batch and kept in
        // the 2fm batch, I and Q at 2fm the other way round.
        WRITE: begin
          word <= word + 2'd1;
          if (word[1] == harmonic) begin
            store_write <= 1'b1;
            store_data  <= word[0] ? quadrature : in_phase;
          end else begin
            store_skip <= 1'b1;
          end
          if (word == 2'd3) state <= NEXT;
        end

        NEXT: begin
          chop <= 1'b0;
          if (target != 4'd14) begin
            target      <= target + 4'd1;
            sense_start <= 1'b1;
            state       <= MEASURE;
          end else if (!harmonic) begin
            target   <= '0;
            harmonic <= 1'b1;
            lo_sel   <= 1'b1;
            timer    <= 9'(SETTLE_CLOCKS);
            expired  <= 1'b0;
            state    <= SETTLE;
          end else begin
            lo_sel     <= 1'b0;
            sort_start <= 1'b1;
            state      <= SORT;
          end
        end

        // The sorter holds its table until the next sort, so the load reads it straight.
        SORT: if (sort_done) begin
          use_natural <= 1'b0;
          rank_valid  <= 1'b1;
          timer       <= 9'd2;
          expired     <= 1'b0;
          state       <= LOAD;
        end

        // The decoder answers a load three clocks after it.
        LOAD: if (expired) state <= CHECK;

        CHECK: begin
          error <= rank_error;
          busy  <= 1'b0;
          done  <= 1'b1;
          state <= IDLE;
        end

        // Natural order goes back in, whatever an earlier calibration had loaded.
        FAIL: begin
          lo_sel      <= 1'b0;
          use_natural <= 1'b1;
          rank_valid  <= 1'b1;
          timer       <= 9'd2;
          expired     <= 1'b0;
          state       <= FINISH;
        end

        FINISH: if (expired) begin
          error <= 1'b1;
          busy  <= 1'b0;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: begin
          busy  <= 1'b0;
          state <= IDLE;
        end
      endcase
    end
  end

  assign rank_table     = use_natural ? natural : sort_ranks;
  assign sense_cell     = target;
  assign sense_harmonic = harmonic;
  assign sense_chop     = chop;

endmodule
