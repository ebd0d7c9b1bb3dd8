`timescale 1ns/1ps

module sequencer_activity;

  logic clock = 1'b0;
  logic reset_n = 1'b0;
  wire [30:0] out;
  real from_ns;
  real to_ns;
  string vcd;

  bls_sequencer dut (.in({5'b0, reset_n, clock}), .out(out));

  // clock and reset as in the array bench
  initial begin
    #500;
    forever begin
      clock = 1'b1;
      #500 clock = 1'b0;
      #500;
    end
  end

  initial #2200 reset_n = 1'b1;

  // lsel0
  always @(posedge out[18])
    $display("lsel0_rise_ns = %.3f", $realtime);

  // activity over the judged round only
  initial begin
    if (!$value$plusargs("from_ns=%f", from_ns) || !$value$plusargs("to_ns=%f", to_ns)
        || !$value$plusargs("vcd=%s", vcd))
      $fatal(1, "needs +from_ns=, +to_ns= and +vcd=");
    $dumpfile(vcd);
    #(from_ns) $dumpvars(0, dut);
    #(to_ns - from_ns) $finish;
  end

endmodule
