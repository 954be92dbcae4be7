`timescale 1ns/1ps
module tb_sorter;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         start = 1'b0;
  logic [659:0] vectors = '0;
  logic         busy, done;
  logic [59:0]  rank_table;

  `include "checks.svh"

  arrimap_sorter dut (.*);

  always #5 clk = ~clk;

  int v [15][4];

  // REFERENCE ORDER
  // Straight from the definition, in 64-bit integers, on the vectors in v. Every int is cast
  // before it meets a longint, because Icarus zero-extends a negative int in a compound assignment.
  function automatic logic [59:0] reference();
    longint w [15][4];
    longint total [4];
    longint running [4];
    longint cost, best_cost;
    bit     placed [15];
    int     best;
    logic [59:0] ranks;
    for (int d = 0; d < 4; d++) begin
      total[d] = 0;
      running[d] = 0;
      for (int j = 0; j < 15; j++) total[d] = total[d] + longint'(v[j][d]);
    end
    for (int j = 0; j < 15; j++) begin
      placed[j] = 1'b0;
      for (int d = 0; d < 4; d++) w[j][d] = 15 * longint'(v[j][d]) - total[d];
    end
    for (int position = 0; position < 15; position++) begin
      best = -1;
      best_cost = 0;
      for (int j = 0; j < 15; j++) begin
        if (placed[j]) continue;
        cost = 0;
        for (int d = 0; d < 4; d++) cost = cost + (running[d] + w[j][d]) * (running[d] + w[j][d]);
        if (best < 0 || (position == 0 ? cost > best_cost : cost < best_cost)) begin
          best = j;
          best_cost = cost;
        end
      end
      placed[best] = 1'b1;
      ranks[4*best +: 4] = 4'(position);
      for (int d = 0; d < 4; d++) running[d] = running[d] + w[best][d];
    end
    return ranks;
  endfunction

  function automatic logic [659:0] pack();
    logic [659:0] packed_vectors;
    for (int j = 0; j < 15; j++)
      for (int d = 0; d < 4; d++) packed_vectors[11*(4*j + d) +: 11] = 11'(v[j][d]);
    return packed_vectors;
  endfunction

  int clocks, longest = 0;

  task automatic sort(input logic [59:0] expected, input string name);
    @(negedge clk);
    vectors = pack();
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    clocks = 1;
    while (!done && clocks < 40000) begin
      @(negedge clk);
      clocks++;
    end
    if (clocks > longest) longest = clocks;
    check(done === 1'b1, {name, ": done"});
    check(rank_table === expected,
          $sformatf("%s: ranks %h, expected %h", name, rank_table, expected));
    @(negedge clk);
    check(!done && !busy, {name, ": idle after done"});
  endtask

  int unsigned state = 32'd2026;
  logic [59:0] natural, expected;

  function automatic int draw(input int span);
    state = state * 32'd1664525 + 32'd1013904223;
    return int'(state >> 8) % (2 * span + 1) - span;
  endfunction

  initial begin
    for (int j = 0; j < 15; j++) natural[4*j +: 4] = 4'(j);

    // RESET
    repeat (3) @(negedge clk);
    check(rank_table === natural && !busy && !done, "natural order and idle in reset");
    rst_n = 1'b1;

    // ALL EQUAL: every cost ties, so the cells keep natural order
    for (int j = 0; j < 15; j++)
      for (int d = 0; d < 4; d++) v[j][d] = 37;
    sort(natural, "equal vectors");

    // KNOWN ANSWER
    // Cell 4 alone carries +150 in I at fm, so it goes first; the other fourteen sit at the mean
    // minus 150/15 and tie, so they follow in index order.
    for (int j = 0; j < 15; j++)
      for (int d = 0; d < 4; d++) v[j][d] = 0;
    v[4][0] = 150;
    expected = {4'd14, 4'd13, 4'd12, 4'd11, 4'd10, 4'd9, 4'd8, 4'd7, 4'd6, 4'd5, 4'd0, 4'd4, 4'd3, 4'd2, 4'd1};
    sort(expected, "one large cell first");

    // Two opposite cells: 9 (+200) first, then 2 (-200) cancels it exactly, then the rest.
    // The opposite signs in both orders of index catch a sorter that keeps the largest sum.
    for (int j = 0; j < 15; j++)
      for (int d = 0; d < 4; d++) v[j][d] = 0;
    v[9][2] = 200;
    v[2][2] = -190;
    expected = reference();
    check(expected[4*9 +: 4] == 4'd0 && expected[4*2 +: 4] == 4'd1, "reference puts 9 and then 2 first");
    sort(expected, "opposite pair, larger at the higher index");
    v[9][2] = -190;
    v[2][2] = 200;
    expected = reference();
    check(expected[4*2 +: 4] == 4'd0 && expected[4*9 +: 4] == 4'd1, "reference puts 2 and then 9 first");
    sort(expected, "opposite pair, larger at the lower index");

    // EXTREMES: the widest running sums the widths must hold
    for (int j = 0; j < 15; j++)
      for (int d = 0; d < 4; d++) v[j][d] = (j < 7) ? 510 : -510;
    sort(reference(), "full-scale split seven and eight");
    for (int j = 0; j < 15; j++)
      for (int d = 0; d < 4; d++) v[j][d] = (j % 2 == 0) ? -510 : 510;
    sort(reference(), "full-scale alternating");

    // RANDOM DICE
    for (int trial = 0; trial < 12; trial++) begin
      for (int j = 0; j < 15; j++)
        for (int d = 0; d < 4; d++) v[j][d] = draw(trial < 6 ? 40 : 510);
      sort(reference(), $sformatf("random vectors %0d", trial));
    end

    $display("longest sort %0d clocks", longest);
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
