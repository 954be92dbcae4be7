`timescale 1ns/1ps
module tb_decoder;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  code = '0;
  logic        rank_valid = 1'b0;
  logic [59:0] rank_table = '0;
  logic [14:0] unary;
  logic [3:0]  binary;
  logic        rank_error;

  `include "checks.svh"

  arrimap_decoder dut (.*);

  always #5 clk = ~clk;

  task automatic load(input logic [59:0] ranks);
    @(negedge clk);
    rank_table = ranks;
    rank_valid = 1'b1;
    @(negedge clk);
    rank_valid = 1'b0;
    repeat (2) @(negedge clk);
  endtask

  // Every code through the given order, two clocks a code so the registered output is settled.
  task automatic sweep(input logic [59:0] ranks, input string name);
    int errors = 0;
    for (int value = 0; value < 256; value++) begin
      logic [14:0] expected;
      @(negedge clk);
      code = 8'(value);
      @(negedge clk);
      for (int j = 0; j < 15; j++) expected[j] = 4'(value >> 4) > ranks[4*j +: 4];
      if (unary !== expected || binary !== 4'(value)) begin
        errors++;
        if (errors < 4)
          $display("  %s code %0d: unary %b expected %b, binary %h", name, value, unary, expected, binary);
      end
    end
    check(errors == 0, {name, " sweep"});
  endtask

  logic [59:0] natural, reversed, duplicate, out_of_range;
  logic [59:0] shuffled = 60'h8_4a6_d2b_51e_90c_37;  // cell 0 has rank 7, cell 14 rank 8

  initial begin
    for (int j = 0; j < 15; j++) begin
      natural[4*j +: 4]  = 4'(j);
      reversed[4*j +: 4] = 4'(14 - j);
    end
    duplicate = natural;
    duplicate[4*9 +: 4] = 4'd3;
    out_of_range = natural;
    out_of_range[4*14 +: 4] = 4'd15;

    // RESET
    code = 8'hff;
    repeat (3) @(negedge clk);
    check(unary === '0 && binary === '0 && rank_error === 1'b0, "outputs cleared in reset");
    rst_n = 1'b1;

    // NATURAL ORDER
    sweep(natural, "natural");
    @(negedge clk); code = 8'h80; @(negedge clk);
    check(unary === 15'h00ff, "code 128 turns on cells 0 to 7");
    @(negedge clk); code = 8'hff; @(negedge clk);
    check(unary === 15'h7fff && binary === 4'hf, "full scale");

    // VALID PERMUTATIONS
    load(reversed);
    check(rank_error === 1'b0, "reversed table accepted");
    sweep(reversed, "reversed");
    @(negedge clk); code = 8'h10; @(negedge clk);
    check(unary === 15'h4000, "reversed order turns on cell 14 first");
    load(shuffled);
    check(rank_error === 1'b0, "shuffled table accepted");
    sweep(shuffled, "shuffled");

    // REFUSED TABLES
    load(duplicate);
    check(rank_error === 1'b1, "duplicate rank refused");
    sweep(natural, "natural after duplicate");
    load(shuffled);
    check(rank_error === 1'b0, "valid table clears the error");
    load(out_of_range);
    check(rank_error === 1'b1, "rank 15 refused");
    sweep(natural, "natural after rank 15");

    // RESET RESTORES NATURAL ORDER
    load(reversed);
    @(negedge clk); rst_n = 1'b0;
    @(negedge clk); rst_n = 1'b1;
    check(rank_error === 1'b0, "reset clears the error");
    sweep(natural, "natural after reset");

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
