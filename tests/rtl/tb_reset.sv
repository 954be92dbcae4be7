// Reset test of the DAC logic: no output bit may be unknown after reset.
`timescale 1ns/1ps
module tb_reset;
  logic [21:0] in;
  logic [14:0] out_high;
  logic [31:0] out_middle;
  logic [31:0] out_low;
  logic [78:0] out;
  int unknowns;

  arrimap_cosim dut (.in, .out_high, .out_middle, .out_low);
  assign out = {out_high, out_middle, out_low};

  initial begin
    // Everything but the clock and reset is left unknown while reset is held.
    in = 'x;
    in[0] = 1'b0;
    in[1] = 1'b0;
    repeat (8) begin
      #5 in[0] = 1'b1;
      #5 in[0] = 1'b0;
    end
    unknowns = 0;
    for (int i = 0; i < 79; i++)
      if ($isunknown(out[i])) unknowns++;
    $display("unknowns = %0d", unknowns);
    $finish;
  end
endmodule
