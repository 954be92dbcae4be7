// Unary switching order from the measured error vectors, by mean removal and running-sum ordering.
module arrimap_sorter (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic [659:0] vectors,      // v[j][d] in bits 11*(4j+d)+10:11*(4j+d), signed
  output logic         busy,
  output logic         done,         // one clock, rank_table valid from here to the next start
  output logic [59:0]  rank_table    // rank of unary cell j in bits 4j+3:4j
);

  // Every v lies in -510..510. A mean-free w = 15 v - sum lies within +-14280, and a running sum of
  // m of them within 2 m (15 - m) 510 <= 57120, so 18 bits hold S + w and 36 bits its squared norm.
  localparam int VW = 11;
  localparam int WW = 16;
  localparam int XW = 18;
  localparam int CW = 36;

  typedef enum logic [3:0] {IDLE, TOTAL, FETCH, SCALE, CENTRE, TRIAL, MAGNITUDE, SQUARE, NEXT, PLACE,
                            FINISH} state_t;

  state_t                  state;
  logic [3:0]              candidate;
  logic [1:0]              dim;
  logic [3:0]              position;
  logic [14:0]             placed;
  logic signed [VW+3:0]    total [4];   // sum of v over the 15 cells
  logic signed [XW-1:0]    running [4]; // S, sum of w over the placed cells
  logic signed [XW-1:0]    trial [4];   // S + w of the candidate
  logic signed [XW-1:0]    best_sum [4];
  logic [3:0]              best_candidate;
  logic                    best_valid;
  logic signed [VW-1:0]    value;
  logic signed [VW-1:0]    value_q;
  logic signed [WW-1:0]    scaled;      // 15 v
  logic signed [WW-1:0]    centred;     // w
  logic [XW-2:0]           multiplier;  // |S + w|, shifted right as its bits are used
  logic [CW-1:0]           multiplicand;
  logic [CW-1:0]           cost;
  logic [CW-1:0]           best_cost;
  logic [4:0]              step;

  // OPERAND SELECT
  assign value = vectors[VW * (4 * int'(candidate) + int'(dim)) +: VW];

  // SEQUENCE
  // Per candidate and dimension: fetch v, form 15 v, w and S + w a step a clock, then square S + w by
  // shift and add, one multiplier bit a clock, so the longest path is one 36-bit adder.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state        <= IDLE;
      candidate    <= '0;
      dim          <= '0;
      position     <= '0;
      placed       <= '0;
      best_candidate <= '0;
      best_valid     <= 1'b0;
      value_q      <= '0;
      scaled       <= '0;
      centred      <= '0;
      best_cost    <= '0;
      multiplier   <= '0;
      multiplicand <= '0;
      cost         <= '0;
      step         <= '0;
      done         <= 1'b0;
      for (int d = 0; d < 4; d++) begin
        total[d]    <= '0;
        running[d]  <= '0;
        trial[d]    <= '0;
        best_sum[d] <= '0;
      end
      for (int j = 0; j < 15; j++) rank_table[4*j +: 4] <= 4'(j);
    end else begin
      done <= 1'b0;

      case (state)
        IDLE: if (start) begin
          candidate <= '0;
          dim       <= '0;
          position  <= '0;
          placed    <= '0;
          for (int d = 0; d < 4; d++) begin
            total[d]   <= '0;
            running[d] <= '0;
          end
          state <= TOTAL;
        end

        TOTAL: begin
          total[dim] <= total[dim] + (VW+4)'(value);
          dim <= dim + 2'd1;
          if (dim == 2'd3) begin
            if (candidate == 4'd14) begin
              candidate  <= '0;
              best_valid <= 1'b0;
              cost       <= '0;
              state      <= FETCH;
            end else begin
              candidate <= candidate + 4'd1;
            end
          end
        end

        FETCH: begin
          value_q <= value;
          if (placed[candidate]) state <= NEXT;
          else                   state <= SCALE;
        end

        SCALE: begin
          scaled <= (WW'(value_q) <<< 4) - WW'(value_q);
          state  <= CENTRE;
        end

        CENTRE: begin
          centred <= scaled - WW'(total[dim]);
          state   <= TRIAL;
        end

        TRIAL: begin
          trial[dim] <= running[dim] + XW'(centred);
          state      <= MAGNITUDE;
        end

        MAGNITUDE: begin
          multiplier   <= (XW-1)'(trial[dim] < 0 ? -trial[dim] : trial[dim]);
          multiplicand <= CW'((XW-1)'(trial[dim] < 0 ? -trial[dim] : trial[dim]));
          step  <= '0;
          state <= SQUARE;
        end

        SQUARE: begin
          if (multiplier[0]) cost <= cost + multiplicand;
          multiplier   <= multiplier >> 1;
          multiplicand <= multiplicand << 1;
          step <= step + 5'd1;
          if (step == 5'(XW - 2)) begin
            if (dim == 2'd3) begin
              state <= NEXT;
            end else begin
              dim   <= dim + 2'd1;
              state <= FETCH;
            end
          end
        end

        // The first cell placed has the largest norm, every later one gives the smallest running
        // sum. A tie keeps the lower-numbered cell.
        NEXT: begin
          if (!placed[candidate]) begin
            if (!best_valid || (position == 4'd0 ? cost > best_cost : cost < best_cost)) begin
              best_candidate <= candidate;
              best_cost      <= cost;
              best_valid     <= 1'b1;
              for (int d = 0; d < 4; d++) best_sum[d] <= trial[d];
            end
          end
          cost <= '0;
          dim  <= '0;
          if (candidate == 4'd14) state <= PLACE;
          else begin
            candidate <= candidate + 4'd1;
            state     <= FETCH;
          end
        end

        PLACE: begin
          rank_table[4*best_candidate +: 4] <= position;
          placed[best_candidate] <= 1'b1;
          for (int d = 0; d < 4; d++) running[d] <= best_sum[d];
          position   <= position + 4'd1;
          candidate  <= '0;
          dim        <= '0;
          best_valid <= 1'b0;
          if (position == 4'd14) state <= FINISH;
          else                   state <= FETCH;
        end

        FINISH: begin
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign busy = state != IDLE;

endmodule
