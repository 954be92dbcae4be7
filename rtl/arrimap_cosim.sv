// Packed-vector wrapper of the DAC logic for ngspice d_cosim with Icarus.
`timescale 1ns/1ps
module arrimap_cosim (
  input  logic [22:0] in,
  output logic [17:0] out_high,   // out[81:64]
  output logic [31:0] out_middle, // out[63:32]
  output logic [31:0] out_low     // out[31:0]
);

  // The Icarus shim of d_cosim keeps one 32-bit word a port, so the packed
  // output is split in three. Bridge nodes are still listed out[81] to out[0].
  logic [81:0] out;
  assign {out_high, out_middle, out_low} = out;

  logic        clk, rst_n;
  logic [7:0]  code;
  logic [3:0]  cell_index, cmp;
  logic        calibrate, start, lo_sync, harmonic, chop;
  logic [19:0] d, sel;
  logic        sense_en, ramp_rst, busy, done, saturated, error, lo_sel;
  logic        cal_busy, cal_done, cal_error;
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
  assign calibrate  = in[22];

  arrimap_logic logic_top (
    .clk, .rst_n, .code, .calibrate, .start, .cell_index, .harmonic, .chop, .lo_sync, .cmp,
    .d, .sel, .sense_en, .ramp_rst, .busy, .done, .saturated, .error,
    .count_ip, .count_in, .count_qp, .count_qn, .lo_sel,
    .cal_busy, .cal_done, .cal_error
  );

  // OUTPUT FIELDS
  assign out = {cal_error, cal_done, cal_busy,
                lo_sel, count_qn, count_qp, count_in, count_ip,
                error, saturated, done, busy, ramp_rst, sense_en,
                sel, d};

endmodule
