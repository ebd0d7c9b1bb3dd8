`timescale 1ns/1ps

module model_records;

  localparam real BUS_LEVEL = 0.6;

  logic       clock   = 1'b0;
  logic       reset_n = 1'b0;
  logic       test    = 1'b0;
  wire [30:0] control;
  real        iref = 100e-9;
  real        vpad = 0.6;
  real        vbus [0:7];
  real        ibus [0:7];
  real        ipad;

  bls_sequencer sequencer (.in({3'b000, 1'b0, test, reset_n, clock}), .out(control));

  buslinesink_model model (
    .control(control), .iref(iref), .vbus(vbus), .vpad(vpad), .ibus(ibus), .ipad(ipad)
  );

  wire [8:0] lsel  = control[26:18];
  wire       ready = control[29];

  initial forever #500 clock = ~clock;
  initial #2200 reset_n = 1'b1;

  int  out;
  real references [0:8] = '{30e-9, 40e-9, 50e-9, 75e-9, 100e-9, 150e-9, 200e-9, 250e-9, 300e-9};

  // one line of bus errors against a reference, in per cent
  task automatic record(input string label, input real value, input real reference);
    real mean, spread;
    mean = 0.0;
    for (int b = 0; b < 8; b++)
      mean += ibus[b] / 8.0;
    spread = 0.0;
    for (int b = 0; b < 8; b++)
      spread += (ibus[b] - mean) ** 2 / 7.0;
    $fwrite(out, "%s %.3f %.6f %.6f", label, value, 100.0 * (mean / reference - 1.0),
            100.0 * $sqrt(spread) / reference);
    for (int b = 0; b < 8; b++)
      $fwrite(out, " %.6f", 100.0 * (ibus[b] / reference - 1.0));
    $fwrite(out, "\n");
  endtask

  // middle of the spare's slot, where every column is on its own bus
  task automatic spare_slot();
    @(posedge lsel[8]);
    #5000;
  endtask

  initial begin
    string which, path;

    for (int b = 0; b < 8; b++)
      vbus[b] = BUS_LEVEL;
    if (!$value$plusargs("record=%s", which) || !$value$plusargs("out=%s", path))
      $fatal(1, "model_records: needs +record=sweep|hold and +out=FILE");
    out = $fopen(path, "w");
    if (out == 0)
      $fatal(1, "model_records: cannot write %s", path);

    wait (ready);
    spare_slot();

    if (which == "sweep") begin
      // each reference stepped from a refresh at 100 nA, read before and after its own
      $fwrite(out, "# case iref_na mean_err_pct sigma_pct bus0..bus7_err_pct\n");
      for (int r = 0; r < 9; r++) begin
        iref = 100e-9;
        repeat (2) spare_slot();
        iref = references[r];
        #100;
        record("unrefreshed", 1e9 * iref, iref);
        repeat (2) spare_slot();
        record("refreshed", 1e9 * iref, iref);
      end

    end else if (which == "hold") begin
      // test mode on column 0 holds the other columns with no refresh
      $fwrite(out, "# case hold_us mean_err_pct sigma_pct bus0..bus7_err_pct (refreshed: time_us)\n");
      spare_slot();
      test = 1'b1;
      @(posedge lsel[0]);
      for (int step = 0; step <= 20; step++) begin
        record("held", 500.0 * step, iref);
        #500000;
      end
      test = 1'b0;
      wait (!lsel[0]);
      wait (ready);
      spare_slot();
      record("refreshed", 1e-3 * $realtime, iref);

    end else
      $fatal(1, "model_records: unknown record %s", which);

    $fclose(out);
    $display("model_records: done");
    $finish;
  end

endmodule
