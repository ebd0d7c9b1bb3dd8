`timescale 1ns/1ps

// Real-number model of buslinesink. Column k, held since its sample at t_k with
// the calibration current I_cal:
//
//   I_k = I_cal exp((alpha dVB + p + d (t - t_k)) / (n UT)) (1 + (V_bus - V_cal) / (R_out I_cal))
//
// R_out is fitted at the block run's reference I_fit and scales as I_fit / I_cal, as
// an output resistance does in weak and moderate inversion.
//
// The spare is column 8. During slot b it takes bus b, and column b is on the
// line (calibrating with SMP, or on the pad in test). In bypass a column's gate
// sits on VB and it mirrors the reference with its own ratio.
module buslinesink_model #(
  parameter real STEP_NS = 10.0
) (
  input  wire [30:0] control,
  input  real        iref,
  input  real        vbus [0:7],
  input  real        vpad,
  output real        ibus [0:7],
  output real        ipad
);

  localparam int COLUMNS = 9;
  localparam int SPARE   = 8;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;

  // sequencer outputs
  wire [COLUMNS-1:0] smp   = control[8:0];
  wire [COLUMNS-1:0] bypc  = control[17:9];
  wire [COLUMNS-1:0] lsel  = control[26:18];
  wire               paden = control[28];

  // fitted parameters
  real temp_c;
  real copy;
  real v_cal;
  real n_ref;
  real i_fit;
  real n      [0:COLUMNS-1];
  real alpha  [0:COLUMNS-1];
  real p      [0:COLUMNS-1];
  real d      [0:COLUMNS-1];
  real r_out  [0:COLUMNS-1];
  real mirror [0:COLUMNS-1];

  bit  loaded = 0;

  // held state
  real t_k    [0:COLUMNS-1];
  real i_cal  [0:COLUMNS-1];
  real i_held [0:COLUMNS-1];

  function automatic real thermal_voltage();
    return BOLTZMANN * (temp_c + 273.15) / CHARGE;
  endfunction

  function automatic real output_resistance(input int k, input real current);
    return r_out[k] * i_fit / current;
  endfunction

  function automatic real held_current(input int k, input real v_out, input real now_s);
    real ut, dvb;
    ut  = thermal_voltage();
    dvb = n_ref * ut * $ln(iref / i_held[k]);
    return i_cal[k] * $exp((alpha[k] * dvb + p[k] + d[k] * (now_s - t_k[k])) / (n[k] * ut))
         * (1.0 + (v_out - v_cal) / (output_resistance(k, i_cal[k]) * i_cal[k]));
  endfunction

  function automatic real bypass_current(input int k, input real v_out);
    real i_mirror;
    i_mirror = mirror[k] * iref;
    return i_mirror * (1.0 + (v_out - v_cal) / (output_resistance(k, i_mirror) * i_mirror));
  endfunction

  function automatic real column_current(input int k, input real v_out, input real now_s);
    if (bypc[k])
      return bypass_current(k, v_out);
    return held_current(k, v_out, now_s);
  endfunction

  // parameters from +model_params=FILE, lines of "name value" or "name column value"
  task automatic load(input string path);
    int    file, count, column;
    string line;
    reg [8*8-1:0] name;
    real   first, value;
    int    count_loaded;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %s", path);
    count_loaded = 0;
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      count = $sscanf(line, "%s %f %f", name, first, value);
      if (count == 3) begin
        column = int'(first);
        if (column < 0 || column >= COLUMNS)
          $fatal(1, "model: column %0d out of range in %s", column, path);
        if      (name == "n")      n[column]      = value;
        else if (name == "alpha")  alpha[column]  = value;
        else if (name == "p")      p[column]      = value;
        else if (name == "d")      d[column]      = value;
        else if (name == "r_out")  r_out[column]  = value;
        else if (name == "mirror") mirror[column] = value;
        else $fatal(1, "model: unknown parameter %0s in %s", name, path);
      end else if (count == 2) begin
        value = first;
        if      (name == "temp")  temp_c = value;
        else if (name == "copy")  copy   = value;
        else if (name == "v_cal") v_cal  = value;
        else if (name == "n_ref") n_ref  = value;
        else if (name == "i_fit") i_fit  = value;
        else $fatal(1, "model: unknown parameter %0s in %s", name, path);
      end else
        $fatal(1, "model: unparsed line in %s: %s", path, line);
      count_loaded++;
    end
    $fclose(file);
    if (count_loaded != 5 + 6 * COLUMNS)
      $fatal(1, "model: %0d of %0d parameters in %s", count_loaded, 5 + 6 * COLUMNS, path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: no +model_params=FILE");
    load(path);
    for (int k = 0; k < COLUMNS; k++) begin
      t_k[k]    = 0.0;
      i_cal[k]  = copy * 100e-9;
      i_held[k] = 100e-9;
    end
    loaded = 1;
  end

  // sample: the loop has set I_k to I_cal with its drain at V_cal when SMP opens
  for (genvar k = 0; k < COLUMNS; k++) begin : column
    always @(negedge smp[k]) begin
      t_k[k]    = 1e-9 * $realtime;
      i_cal[k]  = copy * iref;
      i_held[k] = iref;
    end
  end

  // bus and pad currents, at every control or level change and every STEP_NS
  // for the droop
  task automatic update();
    real now_s, line;
    now_s = 1e-9 * $realtime;

    for (int b = 0; b < 8; b++)
      ibus[b] = lsel[b] ? column_current(SPARE, vbus[b], now_s) : column_current(b, vbus[b], now_s);

    line = 0.0;
    for (int k = 0; k < COLUMNS; k++)
      if (lsel[k] && !smp[k])
        line += column_current(k, vpad, now_s);
    ipad = paden ? line : 0.0;
  endtask

  event tick;
  always #(STEP_NS) -> tick;

  // on the decoded controls, not on control itself, which changes before they do
  always @(tick or smp or bypc or lsel or paden or iref or vpad or vbus[0] or vbus[1]
           or vbus[2] or vbus[3] or vbus[4] or vbus[5] or vbus[6] or vbus[7])
    if (loaded)
      update();

endmodule
