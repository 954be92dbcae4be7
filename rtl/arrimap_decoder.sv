// Registered segment decoder with a loadable unary switching order.
module arrimap_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic        rank_valid,   // load strobe for rank_table
  input  logic [59:0] rank_table,   // rank of unary cell j in bits 4j+3:4j
  output logic [14:0] unary,
  output logic [3:0]  binary,
  output logic        rank_error
);

  logic [3:0]  rank [15];
  logic [59:0] table_q;
  logic [15:0] seen;
  logic [1:0]  pending;

  // RANK TABLE
  // A load takes three clocks: the table is registered, then the values it holds, then it is
  // checked and taken. Each step stays within a few gates at the slow corner.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      table_q <= '0;
      seen    <= '0;
      pending <= '0;
    end else begin
      pending <= {pending[0], rank_valid};
      if (rank_valid) table_q <= rank_table;
      seen <= '0;
      for (int j = 0; j < 15; j++) seen[table_q[4*j +: 4]] <= 1'b1;
    end
  end

  // Fifteen entries that cover every value 0..14 hold each value exactly once.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      for (int j = 0; j < 15; j++) rank[j] <= 4'(j);
      rank_error <= 1'b0;
    end else if (pending[1]) begin
      if (&seen[14:0]) begin
        for (int j = 0; j < 15; j++) rank[j] <= table_q[4*j +: 4];
        rank_error <= 1'b0;
      end else begin
        for (int j = 0; j < 15; j++) rank[j] <= 4'(j);
        rank_error <= 1'b1;
      end
    end
  end

  // CELL DRIVE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      unary  <= '0;
      binary <= '0;
    end else begin
      for (int j = 0; j < 15; j++) unary[j] <= code[7:4] > rank[j];
      binary <= code[3:0];
    end
  end

endmodule
