`timescale 1ns/1ps

module seq_reset;

  localparam int      BITS = 31;
  localparam realtime FALL = 100.0;

  localparam logic [BITS-1:0] RESET_OUT = {4'b1001, 9'h000, 9'h1ff, 9'h000};

  logic           clock = 1'b0;
  logic           reset_from_high = 1'b1;
  logic           reset_from_unknown = 1'bx;
  wire [BITS-1:0] out_from_high;
  wire [BITS-1:0] out_from_unknown;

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

  function automatic int count_wrong(input logic [BITS-1:0] bits, input string name);
    count_wrong = 0;
    for (int k = 0; k < BITS; k++)
      if (!$isunknown(bits[k]) && bits[k] !== RESET_OUT[k]) begin
        $display("%s: out[%0d] is %b, not %b", name, k, bits[k], RESET_OUT[k]);
        count_wrong++;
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
    $display("wrong_levels = %0d",
             count_wrong(out_from_high, "reset from high") + count_wrong(out_from_unknown, "reset from x"));
    $finish;
  end

endmodule
