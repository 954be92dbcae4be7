// Packed-vector wrapper of the DAC logic for ngspice d_cosim with Icarus.
`timescale 1ns/1ps
module arrimap_cosim (
  input  logic [21:0] in,
  output logic [14:0] out_high,   // out[78:64]
  output logic [31:0] out_middle, // out[63:32]
  output logic [31:0] out_low     // out[31:0]
);

  // The Icarus shim of d_cosim keeps one 32-bit word a port, so the packed
  // output is split in three. Bridge nodes are still listed out[78] to out[0].
  logic [78:0] out;
  assign {out_high, out_middle, out_low} = out;

  logic        clk, rst_n;
  logic [7:0]  code;
  logic [3:0]  cell_index, cmp;
  logic        start, lo_sync, harmonic, chop;
  logic [14:0] unary;
  logic [3:0]  binary;
  logic        rank_error, sense_error;
  logic [19:0] d_normal, d, sel;
  logic        sense_en, ramp_rst, busy, done, saturated, lo_sel;
  logic [7:0]  count_ip, count_in, count_qp, count_qn;

  // INPUT FIELDS
  assign clk        = in[0];
  assign rst_n      = in[1];
  assign code       = in[9:2];
  assign start      = in[10];
  assign cell_index = in[14:11];
  assign lo_sync    = in[15];
  assign harmonic   = in[16];
  assign cmp        = in[20:17];
  assign chop       = in[21];

  // DECODER
  // The rank load is tied off here, so the array runs in natural order.
  arrimap_decoder decoder (
    .clk, .rst_n, .code,
    .rank_valid (1'b0),
    .rank_table ('0),
    .unary, .binary, .rank_error
  );

  assign d_normal = {binary, 1'b1, unary};

  // SENSING SEQUENCE
  arrimap_sense sense (
    .clk, .rst_n, .start, .cell_index, .lo_sync, .harmonic, .chop, .cmp,
    .d_in (d_normal),
    .d, .sel, .sense_en, .ramp_rst, .busy, .done, .saturated,
    .error (sense_error),
    .count_ip, .count_in, .count_qp, .count_qn, .lo_sel
  );

  // OUTPUT FIELDS
  assign out = {lo_sel, count_qn, count_qp, count_in, count_ip,
                rank_error | sense_error, saturated, done, busy, ramp_rst, sense_en,
                sel, d};

endmodule
