`timescale 1ns/1ps
module tb_sense;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  cell_index = '0;
  logic        lo_sync = 1'b0;
  logic        harmonic = 1'b0;
  logic        chop = 1'b0;
  logic [3:0]  cmp;
  logic [19:0] d_in = 20'h5a5a5;
  logic [19:0] d, sel;
  logic        sense_en, ramp_rst, busy, done, saturated, error;
  logic [7:0]  count_ip, count_in, count_qp, count_qn;

  `include "checks.svh"

  arrimap_sense dut (.*);

  always #5 clk = ~clk;

  // LO SYNC SOURCE
  // 25 MHz, 3 ns after a clock edge. A slip delays the LO by whole clock periods,
  // as a restarted LO source would.
  bit  lo_enable = 1'b1;
  int  lo_slip = 0;
  real lo_edge = 3.0;

  initial begin
    #3.0;
    forever begin
      lo_edge = $realtime;
      lo_sync = lo_enable;
      #20 lo_sync = 1'b0;
      #20;
      if (lo_slip > 0) begin
        #(10.0 * lo_slip);
        lo_slip = 0;
      end
    end
  end

  // COMPARATOR MODEL
  // Each channel reads 1 from the clock at which the ramp count reaches its threshold.
  int threshold [4];
  int ramp_count = 0;

  always_ff @(posedge clk)
    ramp_count <= ramp_rst ? 0 : ramp_count + 1;

  always_comb
    for (int i = 0; i < 4; i++) cmp[i] = ramp_count >= threshold[i];

  // DRIVE PHASE MONITOR
  // Records d[cell] in the middle of each of the four clock periods after a lo_sync
  // rising edge while the ramp runs.
  logic [3:0] phase_pattern;
  int         pattern_samples;
  bit         antiphase_ok;

  always @(posedge lo_sync) begin
    if (sense_en && !ramp_rst) begin
      logic [3:0] pattern;
      for (int k = 0; k < 4; k++) begin
        #(k == 0 ? 7.0 : 10.0);
        pattern[k] = d[cell_index];
        if (d[15] !== ~d[cell_index]) antiphase_ok = 1'b0;
      end
      if (sense_en && !ramp_rst) begin
        if (pattern_samples == 0) phase_pattern = pattern;
        else if (pattern !== phase_pattern) phase_pattern = 4'bx;
        pattern_samples++;
      end
    end
  end

  int       start_phase;        // LO clock period in which start was asserted
  bit [3:0] start_phases_seen;

  // Starts a measurement and returns when done rises, or after a clock limit.
  task automatic measure(input int target, input int ip, input int in_, input int qp, input int qn,
                         output int clocks);
    threshold[0] = ip;
    threshold[1] = in_;
    threshold[2] = qp;
    threshold[3] = qn;
    pattern_samples = 0;
    antiphase_ok = 1'b1;
    @(negedge clk);
    cell_index = 4'(target);
    start = 1'b1;
    start_phase = int'(($realtime - lo_edge) / 10.0) % 4;
    @(negedge clk);
    start = 1'b0;
    clocks = 1;
    while (!done && clocks < 1000) begin
      @(negedge clk);
      clocks++;
    end
  endtask

  task automatic check_idle(input string name);
    check(!sense_en && ramp_rst && !busy, {name, ": sensor idle"});
    check(sel === 20'h08000, {name, ": only the reference selected"});
    check(d === (d_in | 20'h08000), {name, ": decoder data with the reference on"});
  endtask

  int clocks;
  int toggle_start, release_at, wake_seen;
  logic [3:0] first_pattern;
  int         first_start_phase;

  initial begin
    for (int i = 0; i < 4; i++) threshold[i] = 1000;

    // RESET
    repeat (3) @(negedge clk);
    check(done === 1'b0 && error === 1'b0 && saturated === 1'b0, "status cleared in reset");
    check(count_ip === '0 && count_qn === '0, "counts cleared in reset");
    rst_n = 1'b1;
    @(negedge clk);
    check_idle("after reset");

    // KNOWN ANSWER, IP BEFORE IN
    harmonic = 1'b1;
    fork
      measure(3, 40, 90, 120, 70, clocks);
      begin
        @(posedge sense_en);
        @(negedge clk);
        check(sel === 20'h08008, "cell 3 and the reference selected");
        check(d[3] === 1'b0 && d[15] === 1'b1, "drive static while the TIAs wake");
        wake_seen = 0;
        while (d[3] === 1'b0) begin @(negedge clk); wake_seen++; end
        check(wake_seen >= 16, "at least 16 clocks of wake-up before toggling");
        toggle_start = wake_seen;
        while (ramp_rst) begin @(negedge clk); toggle_start++; end
        // The first LO phase after the sync edge has the cell low, so 99 clocks follow its first rise.
        check(toggle_start - wake_seen == 99,
              $sformatf("100 clocks of toggling before the ramp (%0d after the first rise)", toggle_start - wake_seen));
        release_at = 0;
        while (!ramp_rst) begin @(negedge clk); release_at++; end
        // The last comparator flips at count 120, which ends the conversion.
        check(release_at == 121, $sformatf("ramp released until the last flip (%0d)", release_at));
      end
    join
    check(done && !error && !saturated, "measurement done without error");
    check(count_ip == 40 && count_in == 90 && count_qp == 120 && count_qn == 70,
          $sformatf("counts %0d %0d %0d %0d, expected 40 90 120 70",
                    count_ip, count_in, count_qp, count_qn));
    // Two synchroniser flops and the phase register put phases 1 and 2 in the
    // fourth and fifth clock periods after the lo_sync edge.
    check(phase_pattern === 4'b1001 && pattern_samples == 29,
          $sformatf("drive pattern %b over %0d LO periods", phase_pattern, pattern_samples));
    check(antiphase_ok, "reference in antiphase with the cell");
    check_idle("after measurement");
    first_pattern = phase_pattern;
    first_start_phase = start_phase;
    start_phases_seen[start_phase] = 1'b1;
    repeat (5) @(negedge clk);
    check(done === 1'b1, "done held until the next start");
    harmonic = 1'b0;

    // IN BEFORE IP, STARTED ONE CLOCK LATER IN THE LO PERIOD
    @(negedge clk);
    measure(14, 150, 60, 61, 200, clocks);
    check(done && !error && !saturated, "second measurement done without error");
    check(count_ip == 150 && count_in == 60 && count_qp == 61 && count_qn == 200,
          $sformatf("counts %0d %0d %0d %0d, expected 150 60 61 200",
                    count_ip, count_in, count_qp, count_qn));
    check(phase_pattern === first_pattern,
          $sformatf("drive phase %b independent of the start phase (first %b)", phase_pattern, first_pattern));
    start_phases_seen[start_phase] = 1'b1;

    // OTHER START PHASES AND A SLIPPED LO
    for (int shift = 1; shift < 4; shift++) begin
      repeat (shift) @(negedge clk);
      lo_slip = shift;
      repeat (8) @(negedge clk);
      while (int'(($realtime + 10.0 - lo_edge) / 10.0) % 4 != (first_start_phase + shift) % 4)
        @(negedge clk);
      measure(7, 100, 100, 100, 100, clocks);
      check(phase_pattern === first_pattern,
            $sformatf("drive phase %b with start in LO clock %0d", phase_pattern, start_phase));
      start_phases_seen[start_phase] = 1'b1;
    end
    check(start_phases_seen == 4'b1111, $sformatf("starts covered LO clocks %b", start_phases_seen));

    // CHOPPED READING AT FM
    // chop is taken at start, so dropping it once the sensor wakes must not move the drive.
    chop = 1'b1;
    fork
      measure(9, 100, 100, 100, 100, clocks);
      begin
        @(posedge sense_en);
        chop = 1'b0;
      end
    join
    check(phase_pattern === ~first_pattern,
          $sformatf("fm chop swaps the drive: %b against %b", phase_pattern, first_pattern));
    check(antiphase_ok, "reference in antiphase with the cell, fm chop");
    check(done && !error, "fm chopped measurement done without error");

    // CHOPPED READING AT 2FM
    harmonic = 1'b1;
    chop = 1'b1;
    measure(9, 100, 100, 100, 100, clocks);
    check(phase_pattern === {first_pattern[2:0], first_pattern[3]},
          $sformatf("2fm chop delays the drive by one clock: %b against %b", phase_pattern, first_pattern));
    check(antiphase_ok, "reference in antiphase with the cell, 2fm chop");
    check(done && !error, "2fm chopped measurement done without error");

    // UNCHOPPED AGAIN
    harmonic = 1'b0;
    chop = 1'b0;
    measure(9, 100, 100, 100, 100, clocks);
    check(phase_pattern === first_pattern, $sformatf("unchopped drive restored: %b", phase_pattern));

    // COMPARATOR THAT NEVER FLIPS
    measure(5, 30, 1000, 30, 30, clocks);
    check(count_in == 255 && saturated && !error, $sformatf("never flips: count %0d, saturated", count_in));
    check(count_ip == 30 && count_qp == 30 && count_qn == 30, "other channels unaffected");

    // COMPARATOR HIGH FROM THE START
    measure(5, 30, 30, 0, 30, clocks);
    check(count_qp == 0 && saturated && !error, $sformatf("high from the start: count %0d, saturated", count_qp));

    // NEW START CLEARS THE FLAGS
    measure(5, 10, 20, 30, 40, clocks);
    check(!saturated && !error && count_ip == 10 && count_qn == 40, "flags and counts cleared by a new start");

    // BAD CELL
    measure(15, 30, 30, 30, 30, clocks);
    check(error && done, "cell 15 refused with error");
    check(clocks < 5 && !busy, "no sequence run for a bad cell");
    check_idle("after bad cell");
    check(count_ip == 0 && count_qn == 0, "counts cleared on a refused start");

    // MISSING LO SYNC
    lo_enable = 1'b0;
    measure(2, 30, 30, 30, 30, clocks);
    check(error && done, "missing lo_sync gives an error");
    check(clocks >= 16 + 64 && clocks < 16 + 64 + 8, $sformatf("gave up after %0d clocks", clocks));
    check_idle("after missing lo_sync");
    lo_enable = 1'b1;

    // RECOVERS AFTER AN ERROR
    repeat (4) @(negedge clk);
    measure(0, 128, 129, 127, 128, clocks);
    check(done && !error && count_in == 129 && count_qp == 127, "measurement after an error");

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
