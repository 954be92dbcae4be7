// Logic bench: whole calibrations of arrimap_logic against the sensor model and the reference sort.
module tb_logic;
  import arrimap_model_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  code = '0;
  logic        calibrate = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  cell_index = '0;
  logic        harmonic = 1'b0;
  logic        chop = 1'b0;
  logic        lo_sync = 1'b0;
  logic [3:0]  cmp;
  logic [19:0] d, sel;
  logic        sense_en, ramp_rst, busy, done, saturated, error;
  logic [7:0]  count_ip, count_in, count_qp, count_qn;
  logic        lo_sel, cal_busy, cal_done, cal_error;

  `include "checks.svh"

  arrimap_logic dut (.*);

  always #5 clk = ~clk;

  // LO SOURCE
  // lo_sync is 25 MHz in both modes, rising 3 ns after a clock edge. After every lo_sel change the
  // source stops lo_sync for its 1 us settling time and then runs at the new frequency.
  localparam real LO_SETTLE_NS = 1000.0;

  bit      lo_present = 1'b1;     // cleared to model a source that never comes back
  bit      lo_harmonic = 1'b0;    // frequency the LO runs at, 2fm when set
  bit      lo_running = 1'b1;
  realtime lo_change = 0.0;
  int      lo_edges = 0;
  int      lo_clock = 0;

  always @(lo_sel)
    if (rst_n) begin
      lo_edges++;
      lo_running = 1'b0;
      lo_change = $realtime;
    end

  always @(posedge clk) begin
    if (lo_clock == 0) begin
      if (!lo_running && $realtime - lo_change >= LO_SETTLE_NS) begin
        lo_running = 1'b1;
        lo_harmonic = lo_sel;
      end
      #3 lo_sync = lo_running && lo_present;
      #20 lo_sync = 1'b0;
    end
  end

  always @(posedge clk) lo_clock <= (lo_clock + 1) % 4;

  // DRIVE MONITOR
  // At every falling clock edge, lo_phase counts clocks from the lo_sync edge (0 in the clock of the
  // edge). A plain reading drives the cell high from the clock of the lo_sync edge, the phase at
  // which the sensor model's LO windows are timed. A chopped reading must move every rising edge
  // later by half a period of the frequency read: two clocks at fm, one at 2fm. The first pulse of
  // a reading can be cut short by the start of toggling, so its edge is not counted.
  int   lo_phase = 0;
  logic lo_sync_seen = 1'b0;
  logic drive_last = 1'b0;
  int   drive_edges;
  int   drive_offset;           // lo_phase of the rising edges of this reading
  bit   drive_steady;           // every counted rising edge of the reading at the same phase
  int   target_now;

  function automatic int selected();
    int found = -1;
    for (int j = 0; j < 15; j++)
      if (sel[j]) found = (found < 0) ? j : 99;
    return found;
  endfunction

  always @(negedge clk) begin
    if (lo_sync && !lo_sync_seen) lo_phase = 0;
    else                          lo_phase = (lo_phase + 1) % 4;
    lo_sync_seen = lo_sync;

    if (!sense_en) begin
      drive_edges = 0;
      drive_offset = -1;
      drive_steady = 1'b1;
      drive_last = 1'b0;
    end else if (ramp_rst) begin
      target_now = selected();
      if (target_now >= 0 && target_now < 15) begin
        if (d[target_now] && !drive_last) begin
          if (drive_edges > 1 && drive_offset != lo_phase) drive_steady = 1'b0;
          if (drive_edges > 0) drive_offset = lo_phase;
          drive_edges++;
        end
        if (d[15] !== ~d[target_now]) drive_steady = 1'b0;
        drive_last = d[target_now];
      end
    end
  end

  // SENSOR AND COMPARATORS
  // The counts of each reading come from the sensor model when the ramp starts. Every comparator
  // reads 1 from the clock at which the ramp count reaches its count.
  sensor_t     sensor;
  die_t        die;
  cell_error_t errors [15];
  int unsigned noise_seed;
  int          readings;
  int          fed [15][2][2][4];   // counts given to cell, harmonic, chop
  bit          fed_seen [15][2][2];
  int          misplaced;            // readings whose drive was not where its chop puts it
  int          shifted [2];          // chopped readings at fm and 2fm with the drive moved right
  int          reading_counts_now [4];
  int          ramp_count = 0;
  bit          override_saturate = 1'b0;

  always @(posedge clk) ramp_count <= ramp_rst ? 0 : ramp_count + 1;

  always_comb
    for (int i = 0; i < 4; i++) cmp[i] = ramp_count >= reading_counts_now[i];

  always @(negedge ramp_rst) begin
    int  target;
    bit  wanted_chop, wanted_harmonic, model_chop;
    int  expected_offset;
    target = selected();
    wanted_chop = dut.sense.chop_q;
    wanted_harmonic = dut.sense.harmonic_q;
    expected_offset = wanted_chop ? (wanted_harmonic ? 1 : 2) : 0;
    if (target < 0 || target > 14) begin
      misplaced++;
      target = 0;
    end
    if (!drive_steady || drive_offset != expected_offset || wanted_harmonic != lo_harmonic) misplaced++;
    else if (wanted_chop) shifted[wanted_harmonic]++;
    // What the sensor sees: a drive one fm period or one 2fm period late reads as a plain one.
    model_chop = lo_harmonic ? drive_offset % 2 == 1 : drive_offset == 2;
    reading_counts(sensor, die, errors[target], lo_harmonic, model_chop,
                   mix_state(noise_seed, 32'(readings)), reading_counts_now);
    if (override_saturate && target == 6) reading_counts_now[1] = 255;
    for (int i = 0; i < 4; i++) fed[target][lo_harmonic][model_chop][i] = reading_counts_now[i];
    fed_seen[target][lo_harmonic][model_chop] = 1'b1;
    readings++;
  end

  // CALIBRATION
  int  cycles;
  int  vectors [15][4];
  int  expected_rank [15];
  bit  sense_failed;

  always @(posedge clk) if (rst_n && dut.sense.error && done) sense_failed = 1'b1;

  task automatic run_calibration();
    lo_edges = 0;
    readings = 0;
    misplaced = 0;
    shifted = '{0, 0};
    sense_failed = 1'b0;
    for (int j = 0; j < 15; j++)
      for (int h = 0; h < 2; h++)
        for (int c = 0; c < 2; c++) fed_seen[j][h][c] = 1'b0;
    @(negedge clk);
    calibrate = 1'b1;
    @(negedge clk);
    calibrate = 1'b0;
    cycles = 1;
    while (!cal_done && cycles < 200000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // Vectors from the counts the bench fed, as the definition gives them
  function automatic bit fed_vectors();
    for (int j = 0; j < 15; j++)
      for (int h = 0; h < 2; h++) begin
        if (!fed_seen[j][h][0] || !fed_seen[j][h][1]) return 1'b0;
        vectors[j][2*h]     = (fed[j][h][0][0] - fed[j][h][0][1]) - (fed[j][h][1][0] - fed[j][h][1][1]);
        vectors[j][2*h + 1] = (fed[j][h][0][2] - fed[j][h][0][3]) - (fed[j][h][1][2] - fed[j][h][1][3]);
      end
    return 1'b1;
  endfunction

  // Order loaded in the decoder, read back through its outputs: cell j is on for every MSB value
  // above its rank.
  task automatic loaded_order(output bit as_natural, output bit as_sorted);
    bit [14:0] expected;
    as_natural = 1'b1;
    as_sorted = 1'b1;
    for (int msb = 0; msb < 16; msb++) begin
      @(negedge clk);
      code = 8'(16 * msb + 5);
      @(negedge clk);
      @(negedge clk);
      for (int j = 0; j < 15; j++) expected[j] = msb > expected_rank[j];
      if (d[14:0] !== expected) as_sorted = 1'b0;
      for (int j = 0; j < 15; j++) expected[j] = msb > j;
      if (d[14:0] !== expected) as_natural = 1'b0;
      if (d[19:15] !== {4'd5, 1'b1}) begin
        as_natural = 1'b0;
        as_sorted = 1'b0;
      end
    end
    code = '0;
  endtask

  task automatic normal_die(input string name);
    bit as_natural, as_sorted, complete;
    bit [659:0] rtl_vectors;
    bit vectors_match = 1'b1;
    run_calibration();
    check(cal_done && !cal_error, $sformatf("%s: done without error after %0d clocks", name, cycles));
    $display("%s: calibration took %0d clocks", name, cycles);
    check(lo_edges == 2, $sformatf("%s: %0d lo_sel edges", name, lo_edges));
    check(!sense_failed, {name, ": no sync time-out"});
    check(readings == 60 && misplaced == 0,
          $sformatf("%s: %0d readings, %0d with a misplaced drive", name, readings, misplaced));
    check(shifted[0] == 15, $sformatf("%s: %0d chopped readings at fm two clocks late", name, shifted[0]));
    check(shifted[1] == 15, $sformatf("%s: %0d chopped readings at 2fm one clock late", name, shifted[1]));
    complete = fed_vectors();
    check(complete, {name, ": a plain and a chopped reading of every cell at both frequencies"});
    rtl_vectors = dut.vectors;
    for (int j = 0; j < 15; j++)
      for (int k = 0; k < 4; k++)
        if (int'($signed(rtl_vectors[11*(4*j + k) +: 11])) != vectors[j][k]) vectors_match = 1'b0;
    check(vectors_match, {name, ": sequencer vectors equal the chopped differences fed"});
    sort_ranks(vectors, expected_rank);
    loaded_order(as_natural, as_sorted);
    check(as_sorted, {name, ": decoder order equals the reference sort"});
  endtask

  task automatic failed_die(input string name);
    bit as_natural, as_sorted;
    run_calibration();
    check(cal_done && cal_error, $sformatf("%s: done with error after %0d clocks", name, cycles));
    check(!lo_sel, {name, ": lo_sel low at the end"});
    loaded_order(as_natural, as_sorted);
    check(as_natural, {name, ": natural order in place"});
  endtask

  function automatic void draw_cells(inout int unsigned state, input real sigma_amplitude,
                                     input real sigma_time_s);
    for (int j = 0; j < 15; j++) begin
      errors[j].amplitude = sigma_amplitude * gaussian(state);
      errors[j].rise_s = sigma_time_s * gaussian(state);
      errors[j].fall_s = sigma_time_s * gaussian(state);
    end
  endfunction

  int unsigned state;
  int          outliers;
  bit          as_natural, as_sorted;

  initial begin
    sensor = sensor_typical();
    die = die_quiet();
    for (int j = 0; j < 15; j++) begin
      errors[j].amplitude = 0.0;
      errors[j].rise_s = 0.0;
      errors[j].fall_s = 0.0;
    end

    // RESET
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check(!cal_busy && !cal_done && !cal_error && !lo_sel, "idle after reset");

    // SINGLE READING THROUGH THE TOP
    // The external request path of the transistor benches, with calibration idle.
    noise_seed = 32'd7;
    @(negedge clk);
    cell_index = 4'd5;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (!done && cycles < 2000) begin
      @(negedge clk);
      check(!lo_sel, "lo_sel low in a single reading");
      cycles++;
    end
    check(done && !error && !saturated, "single reading done without error");

    // NORMAL CALIBRATIONS ON DRAWN DICE
    // Amplitude and timing sigmas of the extracted array at tt (array_sigma, array_timing).
    state = 32'd20261221;
    for (int seed = 1; seed <= 4; seed++) begin
      die = die_draw(sensor, state);
      draw_cells(state, 0.014, 4.2e-12);
      noise_seed = 32'(seed);
      normal_die($sformatf("die %0d", seed));
    end

    // SATURATED COUNT
    // One reading of cell 6 has its VIN comparator never flip.
    override_saturate = 1'b1;
    failed_die("saturated count");
    override_saturate = 1'b0;

    // A drawn die again, so the next failure starts from a mapped order
    die = die_draw(sensor, state);
    draw_cells(state, 0.014, 4.2e-12);
    normal_die("die 5");

    // MISSING LO SYNC
    // The source never comes back after lo_sel rises.
    fork
      run_calibration();
      begin
        @(posedge lo_sel);
        lo_present = 1'b0;
      end
    join
    check(cal_done && cal_error, "missing lo_sync: done with error");
    check(lo_edges == 2 && !lo_sel, $sformatf("missing lo_sync: lo_sel raised and lowered (%0d edges)", lo_edges));
    lo_present = 1'b1;
    loaded_order(as_natural, as_sorted);
    check(as_natural, "missing lo_sync: natural order in place");
    repeat (120) @(negedge clk);  // LO back at fm

    // REFUSED RANK TABLE
    // The sorter's table reaches the decoder with cell 9 given rank 3 twice.
    die = die_draw(sensor, state);
    draw_cells(state, 0.014, 4.2e-12);
    normal_die("die 6");
    force dut.sort_ranks = 60'hedcba3876543210;
    failed_die("refused rank table");
    release dut.sort_ranks;

    // UNEQUAL RISE AND FALL DELAYS
    // A cell is on from t_r to T/2 + t_f of each period T = 40 ns (t = 0 at the drive's rising edge
    // of a plain reading), so its pulse is T/2 + t_f - t_r wide and centred at about T/4. The
    // second Fourier coefficient of a pulse of width W centred at c is sin(2 pi W/T)/(2 pi) times
    // exp(-j 4 pi c/T). With W = T/2 + (t_f - t_r) the sine is -sin(2 pi (t_f - t_r)/T), and the
    // phase factor at c = T/4 is -1, so the 2fm current is 2 (t_f - t_r)/T cos(4 pi t/T) of the cell
    // swing: largest at t = 0 and 20 ns, negative at 10 and 30 ns. The LO runs at 2fm from the same
    // phase reference, so its Q windows are positive around 10 and 30 ns and negative around 0 and
    // 20 ns, and its I windows sit at 5 and 15 ns, where the cosine is zero. Q at 2fm therefore has
    // the sign of t_r - t_f, and I only the chain rotation's share of it. The chopped reading,
    // one clock (a quarter period) later, flips the 2fm term, so v = plain - chopped doubles it.
    die = die_quiet();
    for (int j = 0; j < 15; j++) begin
      errors[j].amplitude = 0.0;
      errors[j].rise_s = 0.0;
      errors[j].fall_s = 0.0;
    end
    errors[3].rise_s = 60.0e-12;    // rise late
    errors[11].fall_s = 60.0e-12;   // fall late
    normal_die("unequal rise and fall");
    check(vectors[3][3] >= 4 && vectors[3][3] > (vectors[3][2] < 0 ? -vectors[3][2] : vectors[3][2]),
          $sformatf("rise late: Q at 2fm %0d counts, positive and above I (%0d)", vectors[3][3], vectors[3][2]));
    check(vectors[11][3] <= -4 && -vectors[11][3] > (vectors[11][2] < 0 ? -vectors[11][2] : vectors[11][2]),
          $sformatf("fall late: Q at 2fm %0d counts, negative and above I (%0d)", vectors[11][3], vectors[11][2]));
    // The sensor noise still moves a count or two of the other cells' chopped differences.
    outliers = 0;
    for (int j = 0; j < 15; j++)
      for (int k = 2; k < 4; k++)
        if (j != 3 && j != 11 && (vectors[j][k] > 3 || vectors[j][k] < -3)) outliers++;
    check(outliers == 0,
          $sformatf("equal delays: 2fm vector within 3 counts of zero elsewhere (%0d components not)", outliers));

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
