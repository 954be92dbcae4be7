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
  logic [15:0] seen;
  logic        table_ok;

  // PERMUTATION CHECK
  // Fifteen entries that cover every value 0..14 hold each value exactly once.
  always_comb begin
    seen = '0;
    for (int j = 0; j < 15; j++)
      seen[rank_table[4*j +: 4]] = 1'b1;
  end

  assign table_ok = &seen[14:0];

  // RANK TABLE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      for (int j = 0; j < 15; j++) rank[j] <= 4'(j);
      rank_error <= 1'b0;
    end else if (rank_valid) begin
      if (table_ok) begin
        for (int j = 0; j < 15; j++) rank[j] <= rank_table[4*j +: 4];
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
