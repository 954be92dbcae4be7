// Reset test of the DAC logic: no output bit of any module may be unknown after reset.
`timescale 1ns/1ps
module tb_reset;
  logic clk = 1'b0;
  logic rst_n = 1'b0;

  // DECODER
  logic [14:0] decoder_unary;
  logic [3:0]  decoder_binary;
  logic        decoder_rank_error;

  arrimap_decoder decoder (
    .clk, .rst_n, .code ('x), .rank_valid (1'bx), .rank_table ('x),
    .unary (decoder_unary), .binary (decoder_binary), .rank_error (decoder_rank_error)
  );

  // SENSING SEQUENCE
  // d_in passes straight to d while the sensor is idle, so it alone is held known here. In the top
  // it comes from the decoder's registers, which the top's case below checks with unknown inputs.
  logic [19:0] sense_d, sense_sel;
  logic        sense_en, sense_ramp_rst, sense_busy, sense_done, sense_saturated, sense_error;
  logic [7:0]  sense_ip, sense_in, sense_qp, sense_qn;

  arrimap_sense sense (
    .clk, .rst_n, .start (1'bx), .cell_index ('x), .lo_sync (1'bx), .harmonic (1'bx), .chop (1'bx),
    .cmp ('x), .d_in (20'h5a5a5),
    .d (sense_d), .sel (sense_sel), .sense_en, .ramp_rst (sense_ramp_rst), .busy (sense_busy),
    .done (sense_done), .saturated (sense_saturated), .error (sense_error),
    .count_ip (sense_ip), .count_in (sense_in), .count_qp (sense_qp), .count_qn (sense_qn)
  );

  // CALIBRATION SEQUENCE
  logic         control_lo_sel, control_start, control_harmonic, control_chop, control_sort_start;
  logic [3:0]   control_cell;
  logic [659:0] control_vectors;
  logic         control_rank_valid, control_busy, control_done, control_error;
  logic [59:0]  control_rank_table;

  arrimap_control control (
    .clk, .rst_n, .calibrate (1'bx), .lo_sync (1'bx), .lo_sel (control_lo_sel),
    .sense_start (control_start), .sense_cell (control_cell), .sense_harmonic (control_harmonic),
    .sense_chop (control_chop), .sense_done (1'bx), .sense_error (1'bx), .sense_saturated (1'bx),
    .count_ip ('x), .count_in ('x), .count_qp ('x), .count_qn ('x),
    .sort_start (control_sort_start), .vectors (control_vectors), .sort_done (1'bx), .sort_ranks ('x),
    .rank_valid (control_rank_valid), .rank_table (control_rank_table), .rank_error (1'bx),
    .busy (control_busy), .done (control_done), .error (control_error)
  );

  // SORTER
  logic        sorter_busy, sorter_done;
  logic [59:0] sorter_ranks;

  arrimap_sorter sorter (
    .clk, .rst_n, .start (1'bx), .vectors ('x),
    .busy (sorter_busy), .done (sorter_done), .rank_table (sorter_ranks)
  );

  // TOP
  logic [19:0] logic_d, logic_sel;
  logic        logic_sense_en, logic_ramp_rst, logic_busy, logic_done, logic_saturated, logic_error;
  logic [7:0]  logic_ip, logic_in, logic_qp, logic_qn;
  logic        logic_lo_sel, logic_cal_busy, logic_cal_done, logic_cal_error;

  arrimap_logic logic_top (
    .clk, .rst_n, .code ('x), .calibrate (1'bx), .start (1'bx), .cell_index ('x), .harmonic (1'bx),
    .chop (1'bx), .lo_sync (1'bx), .cmp ('x),
    .d (logic_d), .sel (logic_sel), .sense_en (logic_sense_en), .ramp_rst (logic_ramp_rst),
    .busy (logic_busy), .done (logic_done), .saturated (logic_saturated), .error (logic_error),
    .count_ip (logic_ip), .count_in (logic_in), .count_qp (logic_qp), .count_qn (logic_qn),
    .lo_sel (logic_lo_sel), .cal_busy (logic_cal_busy), .cal_done (logic_cal_done),
    .cal_error (logic_cal_error)
  );

  // COSIMULATION WRAPPER
  logic [22:0] in;
  logic [17:0] out_high;
  logic [31:0] out_middle;
  logic [31:0] out_low;

  arrimap_cosim cosim (.in, .out_high, .out_middle, .out_low);

  // Everything but the clock and reset is left unknown while reset is held.
  assign in = {21'bx, rst_n, clk};

  always #5 clk = ~clk;

  int unknowns;

  task automatic count(input logic [1023:0] value, input int width, input string name);
    int found = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) found++;
    if (found > 0) $display("%s: %0d unknown bits", name, found);
    unknowns += found;
  endtask

  initial begin
    repeat (8) @(posedge clk);
    #1;
    unknowns = 0;
    count({decoder_unary, decoder_binary, decoder_rank_error}, 20, "arrimap_decoder");
    count({sense_d, sense_sel, sense_en, sense_ramp_rst, sense_busy, sense_done, sense_saturated,
           sense_error, sense_ip, sense_in, sense_qp, sense_qn}, 78, "arrimap_sense");
    count({control_lo_sel, control_start, control_harmonic, control_chop, control_sort_start,
           control_cell, control_rank_valid, control_busy, control_done, control_error}, 13,
          "arrimap_control");
    count(control_vectors, 660, "arrimap_control vectors");
    count(control_rank_table, 60, "arrimap_control rank table");
    count({sorter_busy, sorter_done, sorter_ranks}, 62, "arrimap_sorter");
    count({logic_d, logic_sel, logic_sense_en, logic_ramp_rst, logic_busy, logic_done,
           logic_saturated, logic_error, logic_ip, logic_in, logic_qp, logic_qn, logic_lo_sel,
           logic_cal_busy, logic_cal_done, logic_cal_error}, 82, "arrimap_logic");
    count({out_high, out_middle, out_low}, 82, "arrimap_cosim");
    $display("unknowns = %0d", unknowns);
    $finish;
  end
endmodule
