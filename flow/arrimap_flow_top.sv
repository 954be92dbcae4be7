// Decoder and sensing sequence with every port brought out, the flow's top until arrimap_logic exists.
module arrimap_flow_top (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic        rank_valid,
  input  logic [59:0] rank_table,
  input  logic        start,
  input  logic [3:0]  cell_index,
  input  logic        lo_sync,
  input  logic        harmonic,
  input  logic        chop,
  input  logic [3:0]  cmp,
  output logic [19:0] d,
  output logic [19:0] sel,
  output logic        sense_en,
  output logic        ramp_rst,
  output logic        busy,
  output logic        done,
  output logic        saturated,
  output logic        error,
  output logic        rank_error,
  output logic [7:0]  count_ip,
  output logic [7:0]  count_in,
  output logic [7:0]  count_qp,
  output logic [7:0]  count_qn,
  output logic        lo_sel
);

  logic [14:0] unary;
  logic [3:0]  binary;

  arrimap_decoder decoder (
    .clk, .rst_n, .code, .rank_valid, .rank_table,
    .unary, .binary, .rank_error
  );

  arrimap_sense sense (
    .clk, .rst_n, .start, .cell_index, .lo_sync, .harmonic, .chop, .cmp,
    .d_in ({binary, 1'b1, unary}),
    .d, .sel, .sense_en, .ramp_rst, .busy, .done, .saturated, .error,
    .count_ip, .count_in, .count_qp, .count_qn, .lo_sel
  );

endmodule
