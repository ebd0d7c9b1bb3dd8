`timescale 1ns/1ps

module model_bench;

  logic       clock   = 1'b0;
  logic       reset_n = 1'b0;
  wire [30:0] control;
  real        iref = 100e-9;
  real        vpad = 0.6;
  real        vbus [0:7];
  real        ibus [0:7];
  real        ipad;

  bls_sequencer sequencer (.in({5'b00000, reset_n, clock}), .out(control));

  buslinesink_model model (
    .control(control), .iref(iref), .vbus(vbus), .vpad(vpad), .ibus(ibus), .ipad(ipad)
  );

  wire [8:0] lsel = control[26:18];

  // clock and reset of benches/array_fixture.inc, at the bridges' vdd/2 threshold
  initial begin
    #501 clock = 1'b1;
    forever #500 clock = ~clock;
  end

  initial #2201 reset_n = 1'b1;

  // the transistor run's slot middles and bus levels
  initial begin
    string levels_path, out_path, new_path, line;
    int    levels_file, out_file, new_file, fields, slot, bus;
    real   instant, current, level;
    real   instants [0:8];
    real   bus_levels [0:8][0:7];
    int    read_count;

    if (!$value$plusargs("levels=%s", levels_path) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("new_reference=%s", new_path))
      $fatal(1, "model_bench: needs +levels= +out= +new_reference=");
    levels_file = $fopen(levels_path, "r");
    if (levels_file == 0)
      $fatal(1, "model_bench: cannot open %s", levels_path);
    read_count = 0;
    while ($fgets(line, levels_file) > 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%d %d %f %f %f", slot, bus, instant, current, level);
      if (fields != 5 || slot < 0 || slot > 8 || bus < 0 || bus > 7)
        $fatal(1, "model_bench: unparsed line in %s: %s", levels_path, line);
      instants[slot]         = instant;
      bus_levels[slot][bus]  = level;
      read_count++;
    end
    $fclose(levels_file);
    if (read_count != 72)
      $fatal(1, "model_bench: %0d of 72 readings in %s", read_count, levels_path);

    out_file = $fopen(out_path, "w");
    new_file = $fopen(new_path, "w");
    $fwrite(out_file, "# slot bus time_s current_a\n");
    for (int b = 0; b < 8; b++)
      vbus[b] = bus_levels[0][b];

    // each slot's levels from its start, its currents at its middle
    for (int s = 0; s < 9; s++) begin
      if (1e9 * instants[s] - 4000.0 < $realtime)
        $fatal(1, "model_bench: slot %0d middle at %f ns is out of order", s, 1e9 * instants[s]);
      #(1e9 * instants[s] - 4000.0 - $realtime);
      for (int b = 0; b < 8; b++)
        vbus[b] = bus_levels[s][b];
      #(1e9 * instants[s] - $realtime);
      if (lsel !== 9'b1 << s)
        $fatal(1, "model_bench: lsel %b at the middle of slot %0d", lsel, s);
      for (int b = 0; b < 8; b++)
        $fwrite(out_file, "%0d %0d %.12e %.12e\n", s, b, 1e-9 * $realtime, ibus[b]);
    end

    // a new reference in the spare's slot, every column on its own bus, no refresh
    #1000 iref = 300e-9;
    #100;
    if (lsel !== 9'b100000000)
      $fatal(1, "model_bench: lsel %b at the new reference", lsel);
    $fwrite(new_file, "# bus current_a\n");
    for (int b = 0; b < 8; b++)
      $fwrite(new_file, "%0d %.12e\n", b, ibus[b]);

    $fclose(out_file);
    $fclose(new_file);
    $display("model_bench: done");
    $finish;
  end

endmodule
