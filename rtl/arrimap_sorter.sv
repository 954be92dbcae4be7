// Unary switching order from the measured error vectors, by mean removal and running-sum ordering.
module arrimap_sorter (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         align,        // rotate the store back to cell 0, dimension 0
  input  logic         store_write,  // head word replaced by store_data, store rotated one word
  input  logic         store_skip,   // store rotated one word
  input  logic [10:0]  store_data,   // v, signed
  input  logic         start,
  output logic         busy,
  output logic         done,         // one clock, rank_table valid from here to the next start
  output logic [59:0]  rank_table,   // rank of unary cell j in bits 4j+3:4j
  output logic [659:0] vectors       // the store, v[j][d] in bits 11*(4j+d)+10:11*(4j+d) when aligned
);

  // Every v lies in -510..510. A mean-free w = 15 v - sum lies within +-14280, and a running sum of
  // m of them within 2 m (15 - m) 510 <= 57120, so 18 bits hold S + w and 36 bits its squared norm.
  // All arithmetic is bit-serial, least significant bit first, one full adder a bit, because a
  // 36-bit or even an 11-bit carry chain does not fit a 10 ns clock at the slow corner.
  localparam int XW = 18;
  localparam int CW = 36;

  typedef enum logic [4:0] {IDLE, ALIGN, TOTAL_LOAD, TOTAL_ADD, TOTAL_STORE, CANDIDATE, BRANCH, SKIP,
                            OPERANDS, ACCUMULATE, MAGNITUDE, MULTIPLY, STEP, COMPARE, DECIDE, PLACE,
                            FINISH} state_t;

  (* fsm_encoding = "one-hot" *)
  state_t          state;
  logic [10:0]     store [60];     // v[j][d], head word in store[0]
  logic [5:0]      head_index;     // word in store[0], 0..59
  logic [5:0]      remaining;      // rotations left to align
  logic            shift_store;    // the store rotates at the end of this clock
  logic            store_enable;   // the store rotates or takes a word
  logic            store_clk;
  logic [XW-1:0]   total [4];      // ring of sum v over the cells, head is the current dimension
  logic [XW-1:0]   running [4];    // ring of S, the sum of w over the placed cells
  logic [XW-1:0]   trial [4];      // ring of S + w of the candidate
  logic [XW-1:0]   best_trial [4];
  logic [CW-1:0]   cost;
  logic [CW-1:0]   best_cost;
  logic [3:0]      best_candidate;
  logic            best_valid;
  logic            larger, smaller; // serial comparison of cost with best_cost
  logic [3:0]      candidate;
  logic [1:0]      dim;
  logic [3:0]      position;
  logic [14:0]     placed;
  logic            candidate_placed;
  logic [5:0]      bit_index;
  logic            word_end;       // bit_index is 17, the last bit of a word
  logic            nibble_done;    // bit_index is 4 to 17
  logic            compare_end;    // bit_index is 35
  logic            product_end;    // bit_index is 36
  logic            product_ready;  // a product bit waits in product_bit
  logic [1:0]      pass;
  logic [5:0]      word;

  // Serial operands and the accumulator
  logic [XW-1:0]   accumulator;
  logic [10:0]     value, value_late;  // v, and v one nibble later for 16 v
  logic [XW-1:0]   total_bits, running_bits;
  logic            carry;
  logic            addend, subtract, augend, sum_bit;
  logic            negative, seen_one;
  logic [XW-1:0]   magnitude;
  logic [XW-1:0]   multiplier;
  logic [XW-1:0]   partial_sum, partial_carry;
  logic            product_bit;
  logic            cost_carry;

  // SERIAL ADDER
  // Pass 0 forms 16 v - v, pass 1 subtracts the total, pass 2 adds S. While totalling, v is added.
  assign augend   = (state == ACCUMULATE && pass == 2'd0) ? (nibble_done && value_late[0])
                                                          : accumulator[0];
  assign addend   = (state == ACCUMULATE && pass == 2'd1) ? total_bits[0]
                  : (state == ACCUMULATE && pass == 2'd2) ? running_bits[0] : value[0];
  assign subtract = state == ACCUMULATE && pass != 2'd2;
  assign sum_bit  = augend ^ addend ^ subtract ^ carry;

  // CARRY-SAVE MULTIPLIER
  // The magnitude times one multiplier bit a clock, shifted right, so the product leaves its low end
  // a bit a clock. Each position holds a sum and a carry of the same weight.
  logic [XW-1:0] partial_product;
  logic [XW-1:0] position_sum, position_carry;

  assign partial_product = magnitude & {XW{multiplier[0]}};
  assign position_sum    = partial_sum ^ partial_carry ^ partial_product;
  assign position_carry  = (partial_sum & partial_carry) | (partial_sum & partial_product)
                           | (partial_carry & partial_product);

  // STORE
  // The 660 store flops sit behind their own clock gate and load on every clock it passes, so no
  // enable reaches them. The gate opens in reset too, as the store resets synchronously.
  assign store_enable = shift_store | store_write | store_skip;

  arrimap_clock_gate store_gate (.clk, .enable (store_enable | !rst_n), .gated_clk (store_clk));

  always_ff @(posedge store_clk) begin
    if (!rst_n) begin
      for (int w = 0; w < 60; w++) store[w] <= '0;
    end else begin
      for (int w = 0; w < 59; w++) store[w] <= store[w + 1];
      store[59] <= store_write ? store_data : store[0];
    end
  end

  always_ff @(posedge clk) begin
    if (!rst_n)            head_index <= '0;
    else if (store_enable) head_index <= (head_index == 6'd59) ? '0 : head_index + 6'd1;
  end

  always_comb
    for (int w = 0; w < 60; w++) vectors[11*w +: 11] = store[w];

  // SEQUENCE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state          <= IDLE;
      remaining      <= '0;
      shift_store    <= 1'b0;
      cost           <= '0;
      best_cost      <= '0;
      best_candidate <= '0;
      best_valid     <= 1'b0;
      larger         <= 1'b0;
      smaller        <= 1'b0;
      candidate      <= '0;
      dim            <= '0;
      position       <= '0;
      placed         <= '0;
      candidate_placed <= 1'b0;
      bit_index      <= '0;
      word_end       <= 1'b0;
      nibble_done    <= 1'b0;
      compare_end    <= 1'b0;
      product_end    <= 1'b0;
      product_ready  <= 1'b0;
      pass           <= '0;
      word           <= '0;
      accumulator    <= '0;
      value          <= '0;
      value_late     <= '0;
      total_bits     <= '0;
      running_bits   <= '0;
      carry          <= 1'b0;
      negative       <= 1'b0;
      seen_one       <= 1'b0;
      magnitude      <= '0;
      multiplier     <= '0;
      partial_sum    <= '0;
      partial_carry  <= '0;
      product_bit    <= 1'b0;
      cost_carry     <= 1'b0;
      done           <= 1'b0;
      for (int d = 0; d < 4; d++) begin
        total[d]      <= '0;
        running[d]    <= '0;
        trial[d]      <= '0;
        best_trial[d] <= '0;
      end
      for (int j = 0; j < 15; j++) rank_table[4*j +: 4] <= 4'(j);
    end else begin
      done        <= 1'b0;
      shift_store <= 1'b0;

      // Bit positions are decoded a clock ahead, so that no comparison of bit_index sits in front of
      // the wide enables.
      word_end      <= bit_index == 6'(XW - 2);
      nibble_done   <= bit_index >= 6'd3 && bit_index <= 6'(XW - 2);
      compare_end   <= bit_index == 6'(CW - 2);
      product_end   <= bit_index == 6'(CW - 1);
      product_ready <= state == MULTIPLY;

      case (state)
        // A store already aligned turns once round.
        IDLE: begin
          if (align) begin
            remaining   <= 6'd60 - head_index;
            shift_store <= 1'b1;
            state       <= ALIGN;
          end else if (start) begin
            for (int d = 0; d < 4; d++) begin
              total[d]   <= '0;
              running[d] <= '0;
            end
            placed   <= '0;
            position <= '0;
            word     <= '0;
            state    <= TOTAL_LOAD;
          end
        end

        ALIGN: begin
          remaining <= remaining - 6'd1;
          if (remaining == 6'd1) state <= IDLE;
          else                   shift_store <= 1'b1;
        end

        // TOTALS
        TOTAL_LOAD: begin
          accumulator <= total[0];
          value       <= store[0];
          carry       <= 1'b0;
          bit_index   <= '0;
          state       <= TOTAL_ADD;
        end

        TOTAL_ADD: begin
          accumulator <= {sum_bit, accumulator[XW-1:1]};
          carry       <= (augend & addend) | (augend & carry) | (addend & carry);
          value       <= {value[10], value[10:1]};
          bit_index   <= bit_index + 6'd1;
          if (word_end) begin
            shift_store <= 1'b1;
            state       <= TOTAL_STORE;
          end
        end

        TOTAL_STORE: begin
          for (int d = 0; d < 3; d++) total[d] <= total[d + 1];
          total[3] <= accumulator;
          word <= word + 6'd1;
          if (word == 6'd59) begin
            candidate  <= '0;
            dim        <= '0;
            best_valid <= 1'b0;
            state      <= CANDIDATE;
          end else begin
            state <= TOTAL_LOAD;
          end
        end

        // CANDIDATES
        // Each cell's four words pass the head in turn; a placed cell's words are only rotated.
        CANDIDATE: begin
          candidate_placed <= placed[candidate];
          state            <= BRANCH;
        end

        BRANCH: begin
          dim <= '0;
          if (candidate_placed) begin
            shift_store <= 1'b1;
            state       <= SKIP;
          end else begin
            cost  <= '0;
            state <= OPERANDS;
          end
        end

        SKIP: begin
          for (int d = 0; d < 3; d++) begin
            total[d]   <= total[d + 1];
            running[d] <= running[d + 1];
            trial[d]   <= trial[d + 1];
          end
          total[3]   <= total[0];
          running[3] <= running[0];
          trial[3]   <= trial[0];
          dim <= dim + 2'd1;
          if (dim != 2'd3) shift_store <= 1'b1;
          else if (candidate == 4'd14) state <= PLACE;
          else begin
            candidate <= candidate + 4'd1;
            state     <= CANDIDATE;
          end
        end

        OPERANDS: begin
          value        <= store[0];
          value_late   <= store[0];
          total_bits   <= total[0];
          running_bits <= running[0];
          accumulator  <= '0;
          carry        <= 1'b1;
          pass         <= '0;
          bit_index    <= '0;
          state        <= ACCUMULATE;
        end

        // S + w = S + 16 v - v - total, in three passes over the accumulator
        ACCUMULATE: begin
          accumulator <= {sum_bit, accumulator[XW-1:1]};
          carry       <= (augend & (addend ^ subtract)) | (augend & carry) | ((addend ^ subtract) & carry);
          bit_index   <= bit_index + 6'd1;
          case (pass)
            2'd0: begin
              value <= {value[10], value[10:1]};
              if (nibble_done) value_late <= {value_late[10], value_late[10:1]};
            end
            2'd1: total_bits <= {total_bits[XW-1], total_bits[XW-1:1]};
            default: running_bits <= {running_bits[XW-1], running_bits[XW-1:1]};
          endcase
          if (word_end) begin
            bit_index <= '0;
            pass      <= pass + 2'd1;
            carry     <= pass == 2'd0;
            if (pass == 2'd2) begin
              trial[0] <= {sum_bit, accumulator[XW-1:1]};
              negative <= sum_bit;
              seen_one <= 1'b0;
              state    <= MAGNITUDE;
            end
          end
        end

        // Two's complement negation, least significant bit first: bits up to the first one pass,
        // every later bit is inverted.
        MAGNITUDE: begin
          accumulator <= {accumulator[0], accumulator[XW-1:1]};
          magnitude   <= {accumulator[0] ^ (negative & seen_one), magnitude[XW-1:1]};
          seen_one    <= seen_one | accumulator[0];
          bit_index   <= bit_index + 6'd1;
          if (word_end) begin
            bit_index     <= '0;
            partial_sum   <= '0;
            partial_carry <= '0;
            product_bit   <= 1'b0;
            cost_carry    <= 1'b0;
            state         <= MULTIPLY;
          end
          if (word_end)
            multiplier <= {accumulator[0] ^ (negative & seen_one), magnitude[XW-1:1]};
        end

        // The product bit is registered and added to the cost one clock later.
        MULTIPLY: begin
          multiplier    <= multiplier >> 1;
          partial_sum   <= {1'b0, position_sum[XW-1:1]};
          partial_carry <= position_carry;
          product_bit   <= position_sum[0];
          if (product_ready) begin
            cost       <= {cost[0] ^ product_bit ^ cost_carry, cost[CW-1:1]};
            cost_carry <= (cost[0] & product_bit) | (cost[0] & cost_carry) | (product_bit & cost_carry);
          end
          bit_index <= bit_index + 6'd1;
          if (product_end) begin
            bit_index   <= '0;
            shift_store <= 1'b1;
            state       <= STEP;
          end
        end

        STEP: begin
          for (int d = 0; d < 3; d++) begin
            total[d]   <= total[d + 1];
            running[d] <= running[d + 1];
            trial[d]   <= trial[d + 1];
          end
          total[3]   <= total[0];
          running[3] <= running[0];
          trial[3]   <= trial[0];
          dim <= dim + 2'd1;
          if (dim == 2'd3) begin
            larger    <= 1'b0;
            smaller   <= 1'b0;
            bit_index <= '0;
            state     <= COMPARE;
          end else begin
            state <= OPERANDS;
          end
        end

        COMPARE: begin
          cost      <= {cost[0], cost[CW-1:1]};
          best_cost <= {best_cost[0], best_cost[CW-1:1]};
          if (cost[0] != best_cost[0]) begin
            larger  <= cost[0];
            smaller <= best_cost[0];
          end
          bit_index <= bit_index + 6'd1;
          if (compare_end) state <= DECIDE;
        end

        // The first cell placed has the largest norm, every later one gives the smallest running
        // sum. A tie keeps the lower-numbered cell.
        DECIDE: begin
          if (!best_valid || (position == 4'd0 ? larger : smaller)) begin
            best_candidate <= candidate;
            best_cost      <= cost;
            best_valid     <= 1'b1;
            for (int d = 0; d < 4; d++) best_trial[d] <= trial[d];
          end
          if (candidate == 4'd14) state <= PLACE;
          else begin
            candidate <= candidate + 4'd1;
            state     <= CANDIDATE;
          end
        end

        PLACE: begin
          rank_table[4*best_candidate +: 4] <= position;
          placed[best_candidate] <= 1'b1;
          for (int d = 0; d < 4; d++) running[d] <= best_trial[d];
          position   <= position + 4'd1;
          candidate  <= '0;
          best_valid <= 1'b0;
          if (position == 4'd14) state <= FINISH;
          else                   state <= CANDIDATE;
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


// Clock gate. The flow maps it to the library's integrated clock gating cell.
module arrimap_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE gate (.CK (clk), .E (enable), .GCK (gated_clk));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
