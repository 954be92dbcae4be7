// Logic driven by the nyquist bench's code sequence with the sensor idle, dumping the record's activity.
`timescale 1ns/1ps
module power_tb;

  localparam int MAX_SLOTS = 4096;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic [7:0]  code = '0;
  logic [7:0]  codes [MAX_SLOTS];
  int          slots;
  real         first_slot, record_start, record_stop;

  // Sensor idle, as in the nyquist bench
  arrimap_logic dut (
    .clk, .rst_n, .code,
    .calibrate (1'b0), .start (1'b0), .cell_index (4'd0), .harmonic (1'b0), .chop (1'b0),
    .lo_sync (1'b0), .cmp (4'd0),
    .d (), .sel (), .sense_en (), .ramp_rst (), .busy (), .done (), .saturated (), .error (),
    .count_ip (), .count_in (), .count_qp (), .count_qn (), .lo_sel (),
    .cal_busy (), .cal_done (), .cal_error ()
  );

  // Logic clock rises at 5 ns and every 10 ns after, as LCLK does
  always #5 clk = ~clk;

  initial begin
    string code_file, vcd_file;
    if (!$value$plusargs("codes=%s", code_file) || !$value$plusargs("slots=%d", slots) ||
        !$value$plusargs("first_slot=%f", first_slot) || !$value$plusargs("record_start=%f", record_start) ||
        !$value$plusargs("record_stop=%f", record_stop) || !$value$plusargs("vcd=%s", vcd_file)) begin
      $display("power_tb: missing plusarg");
      $fatal(1);
    end
    if (slots < 1 || slots > MAX_SLOTS) begin
      $display("power_tb: slots out of range");
      $fatal(1);
    end
    $readmemh(code_file, codes, 0, slots - 1);
    fork
      begin
        #40 rst_n = 1'b1;
      end
      begin
        #(first_slot);
        for (int n = 0; n < slots; n++) begin
          code = codes[n];
          #10;
        end
      end
      begin
        #(record_start);
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        #(record_stop - record_start);
        $dumpflush;
        $display("power_tb: done");
        $finish;
      end
    join
  end

endmodule
