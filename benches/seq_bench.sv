`timescale 1ns/1ps

module seq_bench;

  localparam int      COLUMNS = 9;
  localparam int      SPARE = 8;
  localparam realtime PERIOD = 1000.0;
  localparam realtime SETTLED = 0.001;
  localparam int      SAMPLE_CYCLES = 7;
  localparam int      CYCLE_LIMIT = 20000;
  localparam int      REPORT_LIMIT = 50;
  localparam real     IREF = 100e-9;

  // the first slot boundary comes 66 rising edges after reset release: two for
  // the release synchroniser and 64 for the settling wait
  localparam int FIRST_BOUNDARY = 66;

  // with READY high every bus must meet the 5% of the specification's function
  // row; the fitted model puts a corrected column 1.4 to 2.6% above IREF at a
  // 0.6 V bus, most of it from the output resistance
  localparam real READY_BAND = 0.05;
  localparam real BYPASS_BAND = 0.10;

  localparam logic [30:0] RESET_OUT = {4'b1001, 9'h000, 9'h1ff, 9'h000};

  typedef enum {NONE, IDLE, REFRESH, TEST, UNKNOWN} kind_t;

  logic       clock = 1'b0;
  logic       reset_n = 1'b0;
  logic       test = 1'b0;
  logic       bypass = 1'b0;
  logic [2:0] column_select = 3'd0;
  wire [30:0] out;

  wire [COLUMNS-1:0] smp   = out[8:0];
  wire [COLUMNS-1:0] bypc  = out[17:9];
  wire [COLUMNS-1:0] lsel  = out[26:18];
  wire               calen = out[27];
  wire               paden = out[28];
  wire               ready = out[29];
  wire               pre   = out[30];

  real iref = IREF;
  real vpad = 0.6;
  real vbus [0:7];
  real ibus [0:7];
  real ipad;

  bls_sequencer dut (.in({column_select, bypass, test, reset_n, clock}), .out(out));

  // the droop is slow against 100 ns, and the model's default step of 10 ns
  // makes the run ten times longer
  buslinesink_model #(.STEP_NS(100.0)) model (
    .control(out), .iref(iref), .vbus(vbus), .vpad(vpad), .ibus(ibus), .ipad(ipad)
  );

  initial
    for (int b = 0; b < 8; b++)
      vbus[b] = 0.30 + 0.07 * b;

  initial begin
    #(PERIOD / 2);
    forever begin
      clock = 1'b1;
      #(PERIOD / 2) clock = 1'b0;
      #(PERIOD / 2);
    end
  end

  // failures
  int failures = 0;

  function automatic void fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("fail at %0.3f us: %s", $realtime / 1000.0, message);
  endfunction

  function automatic logic [COLUMNS-1:0] onehot(input int index);
    return COLUMNS'(1) << index;
  endfunction

  function automatic int index_of(input logic [COLUMNS-1:0] bits);
    index_of = 0;
    for (int k = COLUMNS - 1; k >= 0; k--)
      if (bits[k])
        index_of = k;
  endfunction

  function automatic string kind_name(input kind_t value);
    case (value)
      IDLE:    return "bypass";
      REFRESH: return "refresh";
      TEST:    return "test";
      UNKNOWN: return "unknown";
      default: return "settling";
    endcase
  endfunction

  function automatic real deviation(input real current);
    return current > iref ? current / iref - 1.0 : 1.0 - current / iref;
  endfunction

  // slot position
  int      edges = 0;
  int      cycle = -1;
  realtime edge_time = -1.0;
  int      boundaries = 0;

  // output levels before the last change, and edge times
  logic [COLUMNS-1:0] smp_before = 'x;
  logic [COLUMNS-1:0] lsel_before = 'x;
  logic [COLUMNS-1:0] bypc_before = 'x;
  logic [2:0]         flags_before = 'x;
  logic               pre_before = 1'bx;
  realtime            smp_change [0:COLUMNS-1];
  realtime            smp_rise [0:COLUMNS-1];
  realtime            lsel_change [0:COLUMNS-1];
  realtime            pre_rise = -1.0;
  realtime            pre_fall = -1.0;

  // requests seen in each of the last four slots
  bit       bypass_high [0:3];
  bit       bypass_low  [0:3];
  bit       test_high   [0:3];
  bit       test_low    [0:3];
  bit [7:0] selected    [0:3];

  function automatic void note_requests();
    int record;
    record = boundaries % 4;
    if (bypass)
      bypass_high[record] = 1;
    else
      bypass_low[record] = 1;
    if (test)
      test_high[record] = 1;
    else
      test_low[record] = 1;
    selected[record][column_select] = 1;
  endfunction

  function automatic void open_record();
    int record;
    record = boundaries % 4;
    bypass_high[record] = 0;
    bypass_low[record] = 0;
    test_high[record] = 0;
    test_low[record] = 0;
    selected[record] = '0;
    note_requests();
  endfunction

  always @(bypass or test or column_select)
    note_requests();

  // slot state
  kind_t              kind = NONE;
  int                 column = 0;
  kind_t              last_kind = NONE;
  int                 last_column = 0;
  bit                 slot_complete = 0;
  int                 refresh_run = 0;
  bit                 ready_expected = 0;
  logic [COLUMNS-1:0] bypc_expected = '1;
  bit                 held_at_nine = 0;
  bit                 pad_at_nine = 0;
  int                 refresh_slots = 0;
  int                 bypass_slots = 0;
  int                 test_slots = 0;
  int                 request_edges = 0;

  // A request may wait for the synchroniser up to the third boundary after
  // its edge, so a slot is judged against the requests of the three slots
  // before it.
  function automatic void check_requests();
    bit       any_bypass_high = 0;
    bit       any_bypass_low = 0;
    bit       any_test_high = 0;
    bit       any_test_low = 0;
    bit [7:0] columns_selected = '0;
    int       record;

    if (boundaries < 4)
      return;
    for (int back = 1; back <= 3; back++) begin
      record = (boundaries - back) % 4;
      any_bypass_high |= bypass_high[record];
      any_bypass_low  |= bypass_low[record];
      any_test_high   |= test_high[record];
      any_test_low    |= test_low[record];
      columns_selected |= selected[record];
    end

    if (kind == IDLE && !any_bypass_high)
      fail("bypass slot with no bypass request");
    if (kind == TEST && !any_test_high)
      fail("test slot with no test request");
    if (kind == TEST && !columns_selected[column])
      fail($sformatf("test slot on column %0d, which csel did not select", column));
    if (kind == REFRESH && (!any_bypass_low || !any_test_low))
      fail("refresh slot while a request was held");

    if (!any_test_low && kind != TEST)
      fail($sformatf("test held for three slots, %s slot", kind_name(kind)));
    if (!any_test_low && kind == TEST && $onehot(columns_selected) && columns_selected != 8'(1) << column)
      fail($sformatf("test slot on column %0d, csel held at %0d", column, index_of({1'b0, columns_selected})));
    if (!any_bypass_low && !any_test_high && kind != IDLE)
      fail($sformatf("bypass held for three slots, %s slot", kind_name(kind)));
    if (!any_bypass_high && !any_test_high && kind != REFRESH)
      fail($sformatf("no request for three slots, %s slot", kind_name(kind)));
  endfunction

  function automatic void begin_slot();
    int due;

    if (kind == REFRESH && slot_complete)
      refresh_run++;
    else
      refresh_run = 0;
    last_kind = kind;
    last_column = column;

    column = index_of(lsel);
    if (lsel == '0 && calen && !paden)
      kind = IDLE;
    else if ($onehot(lsel) && calen && !paden)
      kind = REFRESH;
    else if ($onehot(lsel) && paden && !calen && column != SPARE)
      kind = TEST;
    else begin
      kind = UNKNOWN;
      fail($sformatf("slot of no known kind, lsel %b calen %b paden %b", lsel, calen, paden));
    end

    // order
    if (kind == REFRESH) begin
      due = last_kind == REFRESH ? (last_column + 1) % COLUMNS : 0;
      if (column != due)
        fail($sformatf("refresh of column %0d where column %0d was due", column, due));
    end

    // pad handover
    if (last_kind == TEST) begin
      if (held_at_nine && !(kind == TEST && column == last_column))
        fail($sformatf("lsel%0d held through cycle 9 into a %s slot", last_column, kind_name(kind)));
      if (!held_at_nine && kind == TEST && column == last_column)
        fail($sformatf("lsel%0d dropped for cycle 9 between two of its test slots", column));
      if (pad_at_nine != (kind == TEST))
        fail($sformatf("paden %b in cycle 9 before a %s slot", pad_at_nine, kind_name(kind)));
    end

    check_requests();

    case (kind)
      IDLE:    bypc_expected = '1;
      REFRESH: bypc_expected[column] = 1'b0;
      default: ;
    endcase
    ready_expected = kind == REFRESH && refresh_run >= COLUMNS;
    slot_complete = kind == REFRESH;
    held_at_nine = 0;
    pad_at_nine = 0;

    case (kind)
      IDLE:    bypass_slots++;
      REFRESH: refresh_slots++;
      TEST:    test_slots++;
      default: ;
    endcase
  endfunction

  function automatic void check_currents();
    if (ready === 1'b1)
      for (int b = 0; b < 8; b++)
        if (!(deviation(ibus[b]) <= READY_BAND))
          fail($sformatf("ibus%0d at %.4f of iref with READY high", b, ibus[b] / iref));

    if (kind == IDLE)
      for (int b = 0; b < 8; b++)
        if (!(deviation(ibus[b]) <= BYPASS_BAND))
          fail($sformatf("ibus%0d at %.4f of iref in bypass", b, ibus[b] / iref));

    // the column on the pad may not have been refreshed yet, so it gets the bypass band
    if (kind == TEST && cycle <= 8 && paden === 1'b1 && lsel[column] === 1'b1)
      if (!(deviation(ipad) <= BYPASS_BAND))
        fail($sformatf("ipad at %.4f of iref from column %0d", ipad / iref, column));
  endfunction

  function automatic void check_cycle();
    logic [COLUMNS-1:0] lsel_due;
    logic [COLUMNS-1:0] smp_due;
    logic               calen_due;
    logic               paden_due;
    logic               pre_due;

    if ($isunknown(out)) begin
      fail($sformatf("unknown outputs %b", out));
      return;
    end

    // reset and settling wait
    if (!reset_n || edges < FIRST_BOUNDARY) begin
      if (out !== RESET_OUT)
        fail($sformatf("outputs %b off their reset values before the first slot", out));
      kind = NONE;
      refresh_run = 0;
      bypc_expected = '1;
      return;
    end

    if (cycle == 0)
      begin_slot();

    lsel_due = '0;
    smp_due = '0;
    calen_due = kind != TEST;
    paden_due = 1'b0;
    pre_due = kind != TEST;
    case (kind)
      REFRESH: begin
        if (cycle <= 8)
          lsel_due = onehot(column);
        if (cycle >= 1 && cycle <= SAMPLE_CYCLES)
          smp_due = onehot(column);
        pre_due = cycle == 9 || cycle == 0;
      end
      TEST: begin
        if (cycle <= 8) begin
          lsel_due = onehot(column);
          paden_due = 1'b1;
        end else begin
          // cycle 9 may keep the pad column on, for a next test slot on it
          held_at_nine = lsel == onehot(column);
          pad_at_nine = paden;
          lsel_due = held_at_nine ? onehot(column) : '0;
          paden_due = paden;
          if (held_at_nine && !paden)
            fail($sformatf("lsel%0d held in cycle 9 with paden low", column));
        end
      end
      default: ;
    endcase

    if (kind != UNKNOWN) begin
      if (lsel !== lsel_due || smp !== smp_due) begin
        fail($sformatf("lsel %b smp %b in cycle %0d of a %s slot, due %b and %b",
                       lsel, smp, cycle, kind_name(kind), lsel_due, smp_due));
        slot_complete = 0;
      end
      if (calen !== calen_due)
        fail($sformatf("calen %b in cycle %0d of a %s slot", calen, cycle, kind_name(kind)));
      if (paden !== paden_due)
        fail($sformatf("paden %b in cycle %0d of a %s slot", paden, cycle, kind_name(kind)));
      if (pre !== pre_due)
        fail($sformatf("pre %b in cycle %0d of a %s slot", pre, cycle, kind_name(kind)));
    end

    // preset handovers
    if (kind == REFRESH && cycle == 1 && !(pre_fall == edge_time && smp_rise[column] == edge_time))
      fail($sformatf("pre and smp%0d did not change together at the edge into cycle 1", column));
    if (kind == REFRESH && cycle == 9 && !(pre_rise == edge_time && lsel_change[column] == edge_time))
      fail($sformatf("pre and lsel%0d did not change together at the edge into cycle 9", column));

    if (bypc !== bypc_expected)
      fail($sformatf("bypc %b where %b was due", bypc, bypc_expected));
    if (ready !== ready_expected)
      fail($sformatf("ready %b in cycle %0d of a %s slot after %0d complete refresh slots",
                     ready, cycle, kind_name(kind), refresh_run));
  endfunction

  event cycle_seen;

  always @(posedge clock) begin
    if (reset_n) begin
      edges++;
      cycle = edges < 2 ? -1 : ((edges - FIRST_BOUNDARY) % 10 + 10) % 10;
      if (cycle == 0) begin
        boundaries++;
        open_record();
      end
    end
    edge_time = $realtime;
    #(SETTLED);
    check_cycle();
    -> cycle_seen;
  end

  // the model recomputes its currents on its own step after a control change,
  // so they are read a quarter cycle after the edge
  always @(posedge clock) begin
    #(PERIOD / 4);
    if (reset_n && edges >= FIRST_BOUNDARY)
      check_currents();
  end

  always @(negedge reset_n) begin
    edges = 0;
    cycle = -1;
    boundaries = 0;
    open_record();
  end

  // output edges
  function automatic bit at_edge(input int entered);
    return $realtime == edge_time && cycle == entered;
  endfunction

  always @(smp or bypc or lsel or calen or paden or ready or pre) begin
    if (reset_n === 1'b1) begin
      if ((lsel !== lsel_before || paden !== flags_before[0]) && !at_edge(9) && !at_edge(0))
        fail("lsel or paden changed off the edges into cycles 9 and 0");
      if (calen !== flags_before[1] && !at_edge(0))
        fail("calen changed off a slot boundary");
      if (pre !== pre_before && !at_edge(1) && !at_edge(9) && !at_edge(0))
        fail("pre changed off the edges into cycles 1, 9 and 0");
      if (smp !== smp_before && !at_edge(1) && !at_edge(8))
        fail("smp changed off the edges into cycles 1 and 8");
      if (bypc !== bypc_before && !at_edge(0))
        fail("bypc changed off a slot boundary");
      if (ready !== flags_before[2] && !at_edge(0))
        fail("ready changed off a slot boundary");

      for (int k = 0; k < COLUMNS; k++) begin
        if (smp[k] !== smp_before[k]) begin
          if (smp[k] === 1'b1) begin
            if (lsel[k] !== 1'b1 || lsel_change[k] == $realtime)
              fail($sformatf("smp%0d rose without lsel%0d already high", k, k));
            smp_rise[k] = $realtime;
          end else begin
            if (lsel[k] !== 1'b1)
              fail($sformatf("smp%0d fell after lsel%0d", k, k));
            if ($realtime - smp_rise[k] != SAMPLE_CYCLES * PERIOD)
              fail($sformatf("sample window of column %0d lasted %.3f cycles", k,
                             ($realtime - smp_rise[k]) / PERIOD));
          end
          smp_change[k] = $realtime;
        end
        if (lsel[k] !== lsel_before[k]) begin
          if (lsel[k] === 1'b0 && (smp[k] !== 1'b0 || smp_change[k] == $realtime))
            fail($sformatf("lsel%0d fell with smp%0d high", k, k));
          lsel_change[k] = $realtime;
        end
      end

      if (pre === 1'b1 && pre_before !== 1'b1)
        pre_rise = $realtime;
      if (pre === 1'b0 && pre_before !== 1'b0)
        pre_fall = $realtime;
    end

    smp_before = smp;
    lsel_before = lsel;
    bypc_before = bypc;
    flags_before = {ready, calen, paden};
    pre_before = pre;
  end

  // rules that hold at every instant, judged once the time step has settled
  always @(out) begin
    #(SETTLED);
    if (reset_n === 1'b1) begin
      if ($countones(lsel) > 1)
        fail($sformatf("lsel %b, more than one column on the line", lsel));
      if ((smp & ~lsel) != '0)
        fail($sformatf("smp %b without its lsel %b", smp, lsel));
      if (calen && paden)
        fail("calen and paden both high");
      if (pre && smp != '0)
        fail($sformatf("pre high with smp %b", smp));
      if (pre && paden)
        fail("pre and paden both high");
    end
  end

  // reset values with no clock edge
  always @(negedge reset_n) begin
    #(10 * SETTLED);
    if (out !== RESET_OUT)
      fail($sformatf("outputs %b off their reset values just after reset", out));
  end

  // stimulus
  task automatic reach(input kind_t want, input int want_column, input int want_cycle, input int slots);
    bit found;
    int count;
    found = 0;
    count = 0;
    while (!found && count < 10 * slots) begin
      @(cycle_seen);
      count++;
      found = reset_n && kind == want && (want_column < 0 || column == want_column) && cycle == want_cycle;
    end
    if (!found)
      fail($sformatf("no cycle %0d of a %s slot%s within %0d slots", want_cycle, kind_name(want),
                     want_column < 0 ? "" : $sformatf(" of column %0d", want_column), slots));
  endtask

  task automatic wait_ready(input int slots);
    int count;
    count = 0;
    while (ready !== 1'b1 && count < 10 * slots) begin
      @(cycle_seen);
      count++;
    end
    if (ready !== 1'b1)
      fail($sformatf("READY not back within %0d slots", slots));
  endtask

  task automatic request(input bit use_test, input logic level);
    if (use_test)
      test = level;
    else
      bypass = level;
    request_edges++;
  endtask

  // edges 1 ns after a clock edge, in mid-cycle and 1 ns before the next
  realtime offsets [0:2] = '{1.0 - SETTLED, 300.0 - SETTLED, 999.0 - SETTLED};

  // a request held over several slots, rising in a cycle of a refresh slot and
  // falling in the same cycle of a bypass or test slot; in test, csel moves
  // in that cycle too
  task automatic hold_request(input bit use_test, input int rise_column, input int at_cycle,
                              input realtime offset);
    kind_t held;
    held = use_test ? TEST : IDLE;
    column_select = at_cycle % 8;

    reach(REFRESH, rise_column, at_cycle, 30);
    #(offset) request(use_test, 1'b1);
    reach(held, -1, 0, 4);

    if (use_test) begin
      reach(TEST, -1, at_cycle, 2);
      #(offset) column_select = (at_cycle + 3) % 8;
      reach(TEST, (at_cycle + 3) % 8, 0, 4);
    end

    reach(held, -1, at_cycle, 2);
    #(offset) request(use_test, 1'b0);
    reach(REFRESH, 0, 0, 4);
    wait_ready(COLUMNS + 1);
  endtask

  // a request held for exactly one slot, so that it falls in the next refresh slot
  task automatic pulse_request(input bit use_test, input int rise_column, input int at_cycle,
                               input realtime offset);
    column_select = (at_cycle + 5) % 8;
    reach(REFRESH, rise_column, at_cycle, 30);
    #(offset) request(use_test, 1'b1);
    #(10 * PERIOD) request(use_test, 1'b0);
    reach(use_test ? TEST : IDLE, -1, 0, 4);
    reach(REFRESH, 0, 0, 4);
  endtask

  // test requested and withdrawn while bypass is held, so that test begins
  // and ends in bypass
  task automatic test_in_bypass(input int at_cycle, input realtime offset);
    column_select = (at_cycle + 2) % 8;
    reach(REFRESH, SPARE, at_cycle, 30);
    #(offset) request(1'b0, 1'b1);
    reach(IDLE, -1, at_cycle, 4);
    #(offset) request(1'b1, 1'b1);
    reach(TEST, -1, at_cycle, 4);
    #(offset) request(1'b1, 1'b0);
    reach(IDLE, -1, at_cycle, 4);
    #(offset) request(1'b0, 1'b0);
    reach(REFRESH, 0, 0, 4);
    wait_ready(COLUMNS + 1);
  endtask

  task automatic finish_run();
    $display("slots seen: %0d refresh, %0d bypass, %0d test; %0d request edges",
             refresh_slots, bypass_slots, test_slots, request_edges);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #2200 reset_n = 1'b1;
    wait_ready(7 + COLUMNS + 1);
    repeat (2 * COLUMNS) reach(REFRESH, -1, 0, 1);

    for (int at_cycle = 0; at_cycle < 10; at_cycle++) begin
      hold_request(1'b0, SPARE, at_cycle, offsets[at_cycle % 3]);
      pulse_request(1'b0, (at_cycle + 4) % COLUMNS, at_cycle, offsets[(at_cycle + 1) % 3]);
      hold_request(1'b1, SPARE, at_cycle, offsets[(at_cycle + 2) % 3]);
      pulse_request(1'b1, (at_cycle + 4) % COLUMNS, at_cycle, offsets[at_cycle % 3]);
    end

    for (int at_cycle = 0; at_cycle < 10; at_cycle += 3)
      test_in_bypass(at_cycle, offsets[at_cycle % 3]);

    // reset with test held, so that test follows the settling wait
    reach(REFRESH, 2, 5, 30);
    request(1'b1, 1'b1);
    #437 reset_n = 1'b0;
    #2500 reset_n = 1'b1;
    reach(TEST, -1, 5, 8);
    request(1'b1, 1'b0);
    reach(REFRESH, 0, 0, 4);
    wait_ready(COLUMNS + 1);

    // reset asserted in mid-slot
    reach(REFRESH, 4, 3, 30);
    #437 reset_n = 1'b0;
    #2500 reset_n = 1'b1;
    wait_ready(7 + COLUMNS + 1);
    repeat (COLUMNS) reach(REFRESH, -1, 0, 1);

    finish_run();
  end

  initial begin
    repeat (CYCLE_LIMIT) @(posedge clock);
    fail($sformatf("stimulus not through after %0d cycles", CYCLE_LIMIT));
    finish_run();
  end

endmodule
