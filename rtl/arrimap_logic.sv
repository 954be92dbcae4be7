// DAC logic: segment decoder, sensing sequence, calibration sequence and sorter.
module arrimap_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic        calibrate,
  input  logic        start,        // single reading, ignored while calibrating
  input  logic [3:0]  cell_index,
  input  logic        harmonic,
  input  logic        chop,
  input  logic        lo_sync,
  input  logic [3:0]  cmp,          // VIP, VIN, VQP, VQN decisions
  output logic [19:0] d,
  output logic [19:0] sel,
  output logic        sense_en,
  output logic        ramp_rst,
  output logic        busy,
  output logic        done,
  output logic        saturated,
  output logic        error,        // sense error or refused rank table
  output logic [7:0]  count_ip,
  output logic [7:0]  count_in,
  output logic [7:0]  count_qp,
  output logic [7:0]  count_qn,
  output logic        lo_sel,
  output logic        cal_busy,
  output logic        cal_done,
  output logic        cal_error
);

  logic [14:0]  unary;
  logic [3:0]   binary;
  logic         rank_valid, rank_error;
  logic [59:0]  rank_table, sort_ranks;
  logic         sense_start, sense_harmonic, sense_chop, sense_error;
  logic [3:0]   sense_cell;
  logic         control_start, control_harmonic, control_chop;
  logic [3:0]   control_cell;
  logic         sort_align, store_write, store_skip, sort_start, sort_busy, sort_done;
  logic [10:0]  store_data;
  logic [659:0] vectors;
  logic         calibration_clk, sense_clk;

  // DECODER
  arrimap_decoder decoder (
    .clk, .rst_n, .code, .rank_valid, .rank_table,
    .unary, .binary, .rank_error
  );

  // SENSING SEQUENCE
  assign sense_start    = cal_busy ? control_start    : start;
  assign sense_cell     = cal_busy ? control_cell     : cell_index;
  assign sense_harmonic = cal_busy ? control_harmonic : harmonic;
  assign sense_chop     = cal_busy ? control_chop     : chop;

  // The sensing sequence stops between readings. Its cell data pass through without a register, and
  // its phase and LO sync are taken afresh at every start.
  arrimap_clock_gate sense_gate (.clk, .enable (!rst_n | sense_start | busy), .gated_clk (sense_clk));

  arrimap_sense sense (
    .clk (sense_clk), .rst_n,
    .start (sense_start), .cell_index (sense_cell), .lo_sync,
    .harmonic (sense_harmonic), .chop (sense_chop), .cmp,
    .d_in ({binary, 1'b1, unary}),
    .d, .sel, .sense_en, .ramp_rst, .busy, .done, .saturated,
    .error (sense_error),
    .count_ip, .count_in, .count_qp, .count_qn
  );

  assign error = rank_error | sense_error;

  // CALIBRATION CLOCK
  // The sequencer and the sorter stop between calibrations, so that only the decoder toggles while
  // the DAC converts. Like the sensing sequence, they still see every clock of reset.
  arrimap_clock_gate calibration_gate (
    .clk, .enable (!rst_n | calibrate | cal_busy | sort_busy), .gated_clk (calibration_clk)
  );

  // CALIBRATION SEQUENCE
  arrimap_control control (
    .clk (calibration_clk), .rst_n, .calibrate, .lo_sync, .lo_sel,
    .sense_start (control_start), .sense_cell (control_cell),
    .sense_harmonic (control_harmonic), .sense_chop (control_chop),
    .sense_done (done), .sense_error, .sense_saturated (saturated),
    .count_ip, .count_in, .count_qp, .count_qn,
    .sort_align, .store_write, .store_skip, .store_data, .sort_start, .sort_busy, .sort_done,
    .sort_ranks,
    .rank_valid, .rank_table, .rank_error,
    .busy (cal_busy), .done (cal_done), .error (cal_error)
  );

  // SORTER
  // The store's parallel view is left unused here; the logic bench reads it.
  arrimap_sorter sorter (
    .clk (calibration_clk), .rst_n, .align (sort_align), .store_write, .store_skip, .store_data,
    .start (sort_start),
    .busy (sort_busy), .done (sort_done), .rank_table (sort_ranks), .vectors
  );

endmodule
