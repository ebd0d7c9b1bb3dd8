`timescale 1ns/1ps

// ports follow sg13g2_lgcp_1 so that synthesis can swap in the kit cell
module bls_clock_gate (
  input  wire CLK,
  input  wire GATE,
  output wire GCLK
);

  logic enable;

  always_latch
    if (!CLK)
      enable <= GATE;

  assign GCLK = CLK & enable;

endmodule


module bls_sequencer (input wire [6:0] in, output wire [30:0] out);

  localparam int COLUMNS = 9;
  localparam int SPARE   = COLUMNS - 1;
  localparam int GROUP   = 3;

  typedef enum logic [1:0] {
    SETTLE  = 2'd0,
    IDLE    = 2'd1,
    REFRESH = 2'd2,
    TEST    = 2'd3
  } state_t;

  // slot cycles 0 to 9 as a gray code, one bit changes per cycle
  function automatic logic [3:0] step(input int index);
    case (index)
      0:       return 4'b0000;
      1:       return 4'b0001;
      2:       return 4'b0011;
      3:       return 4'b0010;
      4:       return 4'b0110;
      5:       return 4'b0111;
      6:       return 4'b0101;
      7:       return 4'b0100;
      8:       return 4'b1100;
      default: return 4'b1000;
    endcase
  endfunction

  function automatic logic [3:0] step_after(input logic [3:0] code);
    step_after = step(0);
    for (int index = 0; index < 9; index++)
      if (code == step(index))
        step_after = step(index + 1);
  endfunction

  function automatic logic [COLUMNS-1:0] onehot(input logic [3:0] index);
    return COLUMNS'(1) << index;
  endfunction

  // port map
  wire       clock         = in[0];
`ifdef SYNTHESIS
  wire       reset_n       = in[1];
`else
  // a reset held low from time zero gives the flops no falling edge, so the
  // simulator sees it 1 ps late, as an edge from x
  wire #1ps  reset_n       = in[1];
`endif
  wire [4:0] request_async = in[6:2];

  logic [1:0] release_sync;
  logic [3:0] cycle;
  logic [3:0] column;
  state_t     state;
  state_t     state_next;
  logic [3:0] column_next;
  logic [4:0] request_meta;
  logic [4:0] request;
  wire  [COLUMNS-1:0] smp;
  logic [COLUMNS-1:0] bypc;
  wire  [COLUMNS-1:0] lsel;
  logic       calen;
  logic       paden;
  logic       ready;
  logic       pre;

  wire       core_reset_n   = release_sync[1];
  wire       test_request   = request[0];
  wire       bypass_request = request[1];
  wire [2:0] test_column    = request[4:2];

  wire slot_end    = cycle == step(9);
  wire test_change = slot_end && (state == TEST) != (state_next == TEST);

  // cycles 8 and 9, the only codes with the top bit set
  wire slot_closing = cycle[3];

  // clock gates
  // the sample clock also runs at the edge into cycle 9 and at a boundary into
  // or out of test, for the line preset; the sample registers skip those edges
  wire slot_clock;
  wire select_clock;
  wire sample_clock;

  wire slot_gate   = slot_end || !core_reset_n;
  wire select_gate = slot_closing;
  wire sample_gate = state == REFRESH && (cycle == step(0) || cycle == step(7) || cycle == step(8))
                  || test_change;

  bls_clock_gate slot_gate_cell   (.CLK(clock), .GATE(slot_gate),   .GCLK(slot_clock));
  bls_clock_gate select_gate_cell (.CLK(clock), .GATE(select_gate), .GCLK(select_clock));
  bls_clock_gate sample_gate_cell (.CLK(clock), .GATE(sample_gate), .GCLK(sample_clock));

  // reset release
  // its gate shuts once the core leaves reset, so the synchroniser takes no
  // clock in operation
  wire release_clock;

  bls_clock_gate release_gate_cell (.CLK(slot_clock), .GATE(!core_reset_n), .GCLK(release_clock));

  always_ff @(posedge release_clock or negedge reset_n)
    if (!reset_n)
      release_sync <= '0;
    else
      release_sync <= {release_sync[0], 1'b1};

  // slot counter
  // it leaves reset at cycle 6 so that the settling wait, a short slot and six
  // counted ones, lasts 64 cycles
  always_ff @(posedge clock or negedge core_reset_n)
    if (!core_reset_n)
      cycle <= step(6);
    else
      cycle <= step_after(cycle);

  // next slot
  always_comb begin
    if (state == SETTLE && column != 4'd6)
      state_next = SETTLE;
    else if (test_request)
      state_next = TEST;
    else if (bypass_request)
      state_next = IDLE;
    else
      state_next = REFRESH;

    if (state_next == state && (state == SETTLE || state == REFRESH) && column != SPARE)
      column_next = column + 4'd1;
    else
      column_next = '0;
  end

  // slot boundary
  always_ff @(posedge slot_clock or negedge core_reset_n)
    if (!core_reset_n) begin
      state   <= SETTLE;
      column  <= '0;
      request <= '0;
      ready   <= 1'b0;
    end else begin
      state   <= state_next;
      column  <= column_next;
      request <= request_meta;
      ready   <= state_next == REFRESH && (ready || (state == REFRESH && column == SPARE));
    end

  // bypass switches
  // their gate runs off the slot clock and stays shut once every column is
  // corrected, so after the first round they take no clock at all
  wire bypc_clock;

  bls_clock_gate bypc_gate_cell (
    .CLK(slot_clock), .GATE(bypass_request || bypc != '0), .GCLK(bypc_clock)
  );

  always_ff @(posedge bypc_clock or negedge core_reset_n)
    if (!core_reset_n)
      bypc <= '1;
    else if (bypass_request)
      bypc <= '1;
    else if (state_next == REFRESH)
      bypc[column_next] <= 1'b0;

  // column select, cycles 9 and 0
  // request_meta samples at cycle 9 and request takes it at the boundary only,
  // so the opening at cycle 9 and the boundary decision see the same request.
  // A new test column therefore opens the old one at cycle 9 and closes at the
  // boundary, as a slot change does.
  logic [COLUMNS-1:0] lsel_target;
  logic [COLUMNS-1:0] lsel_next;

  always_comb begin
    case (state_next)
      REFRESH: lsel_target = onehot(column_next);
      TEST:    lsel_target = onehot({1'b0, test_column});
      default: lsel_target = '0;
    endcase

    if (slot_end)
      lsel_next = lsel_target;
    else if (state == TEST && test_request && lsel == onehot({1'b0, test_column}))
      lsel_next = lsel;
    else
      lsel_next = '0;
  end

  // request sampling, edge into cycle 9
  // the first stage has a gate of its own so that it takes no clock at the
  // boundary, where its sample would go unused
  wire request_clock;

  bls_clock_gate request_gate_cell (.CLK(select_clock), .GATE(!slot_end), .GCLK(request_clock));

  always_ff @(posedge request_clock or negedge core_reset_n)
    if (!core_reset_n)
      request_meta <= '0;
    else
      request_meta <= request_async;

  // calibration and pad enables
  // they change only around test, so their gate opens in test and in the slot
  // before it, and refresh gives them no clock
  wire test_clock;
  wire test_gate = state == TEST || state_next == TEST;

  bls_clock_gate test_gate_cell (.CLK(select_clock), .GATE(test_gate), .GCLK(test_clock));

  always_ff @(posedge test_clock or negedge core_reset_n)
    if (!core_reset_n) begin
      calen <= 1'b1;
      paden <= 1'b0;
    end else begin
      calen <= slot_end ? state_next != TEST : state != TEST;
      paden <= slot_end ? state_next == TEST : state == TEST && test_request;
    end

  // line preset, cycles 9 and 0
  always_ff @(posedge sample_clock or negedge core_reset_n)
    if (!core_reset_n)
      pre <= 1'b1;
    else
      pre <= slot_end ? state_next != TEST : slot_closing;

  // column groups
  // each group of three columns has its own gates off the select and sample
  // clocks, open only around its own slots
  wire [COLUMNS-1:0] smp_next = cycle == step(0) ? onehot(column) : '0;

  for (genvar group = 0; group < COLUMNS / GROUP; group++) begin : column_group
    wire select_group_clock;
    wire sample_group_clock;
    wire select_group_gate = lsel[group*GROUP +: GROUP] != '0 || lsel_target[group*GROUP +: GROUP] != '0;
    wire sample_group_gate = column >= group * GROUP && column < (group + 1) * GROUP && !slot_closing;

    logic [GROUP-1:0] lsel_group;
    logic [GROUP-1:0] smp_group;

    bls_clock_gate select_group_gate_cell (
      .CLK(select_clock), .GATE(select_group_gate), .GCLK(select_group_clock)
    );
    bls_clock_gate sample_group_gate_cell (
      .CLK(sample_clock), .GATE(sample_group_gate), .GCLK(sample_group_clock)
    );

    always_ff @(posedge select_group_clock or negedge core_reset_n)
      if (!core_reset_n)
        lsel_group <= '0;
      else
        lsel_group <= lsel_next[group*GROUP +: GROUP];

    // sample, cycles 1 and 8
    always_ff @(posedge sample_group_clock or negedge core_reset_n)
      if (!core_reset_n)
        smp_group <= '0;
      else
        smp_group <= smp_next[group*GROUP +: GROUP];

    assign lsel[group*GROUP +: GROUP] = lsel_group;
    assign smp[group*GROUP +: GROUP]  = smp_group;
  end

  assign out = {pre, ready, paden, calen, lsel, bypc, smp};

endmodule
