`timescale 1ns/1ps

module seq_reset;

  localparam int      BITS = 30;
  localparam realtime FALL = 100.0;

  logic       clock = 1'b0;
  logic       reset_from_high = 1'b1;
  logic       reset_from_unknown = 1'bx;
  wire [29:0] out_from_high;
  wire [29:0] out_from_unknown;

  // other inputs idle, clock held low throughout
  bls_sequencer from_high (.in({5'b0, reset_from_high, clock}), .out(out_from_high));
  bls_sequencer from_unknown (.in({5'b0, reset_from_unknown, clock}), .out(out_from_unknown));

  function automatic int count_unknown(input logic [BITS-1:0] bits, input string name);
    count_unknown = 0;
    for (int k = 0; k < BITS; k++)
      if ($isunknown(bits[k])) begin
        $display("%s: out[%0d] is %b", name, k, bits[k]);
        count_unknown++;
      end
  endfunction

  initial begin
    #(FALL);
    reset_from_high = 1'b0;
    reset_from_unknown = 1'b0;
    #1;
    $display("checked_bits = %0d", 2 * BITS);
    $display("unknown_outputs = %0d",
             count_unknown(out_from_high, "reset from high") + count_unknown(out_from_unknown, "reset from x"));
    $finish;
  end

endmodule
