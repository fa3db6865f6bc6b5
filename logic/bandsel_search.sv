// =============================================================================
// bandsel_search.sv
// Switched search state of the band-select logic
// =============================================================================

`timescale 1ns / 1ps

// cal_start is a rising-edge request, taken on ref_clk once synchronised. An
// edge while a search runs is ignored, and a level that is already high when
// awake rises counts as an edge. This block is switched off in power-down and
// held in reset by awake until two ref_clk edges after the release.

module bandsel_search #(
  parameter int TARGET = 2440
) (
  input  logic       ref_gated,
  input  logic       div4,
  input  logic       pd,
  input  logic       cal_start,
  input  logic       awake,
  input  logic       busy,
  input  logic [5:0] code,
  output logic       begin_search,
  output logic       load,
  output logic [5:0] value,
  output logic       finish
);

  // Step timing in ref_clk cycles from the code change
  localparam logic [7:0] CLEAR_END  = 8'd7;
  localparam logic [7:0] WINDOW_ON  = 8'd15;
  localparam logic [7:0] WINDOW_OFF = 8'd143;
  localparam logic [7:0] READ       = 8'd147;
  localparam logic [7:0] FINISH     = 8'd148;

  localparam logic [12:0] TARGET_COUNT = 13'(TARGET);

  logic        div4_gated;
  logic        start_meta;
  logic        start_sync;
  logic        start_seen;
  logic        start;
  logic [7:0]  timer;
  logic        window;
  logic        clear_n;
  logic [11:0] count;
  logic [12:0] excess;
  logic [12:0] distance;
  logic [5:0]  distance_sat;
  logic        keep;
  logic [5:0]  trial;
  logic [5:0]  next_code;
  logic        last;
  logic [5:0]  above;
  logic [5:0]  below;
  logic [5:0]  chosen;

  // ===========================================================================
  // div4 clock gate
  // ===========================================================================

  sg13g2_lgcp_1 u_div4_gate (
    .GCLK (div4_gated),
    .CLK  (div4),
    .GATE (~pd)
  );

  // ===========================================================================
  // Start request
  // ===========================================================================

  always_ff @(posedge ref_gated or negedge awake)
    if (!awake) {start_seen, start_sync, start_meta} <= 3'b000;
    else        {start_seen, start_sync, start_meta} <= {start_sync, start_meta, cal_start};

  assign start = start_sync & ~start_seen;

  // ===========================================================================
  // Count
  // ===========================================================================

  bandsel_count u_count (
    .div4    (div4_gated),
    .clear_n (clear_n),
    .window  (window),
    .count   (count)
  );

  // ===========================================================================
  // Trial decision
  // ===========================================================================

  // The trial bit is the lowest set bit of the code while a search runs.
  assign trial        = code & (~code + 6'd1);
  assign last         = code[0];
  assign excess       = {1'b0, count} - TARGET_COUNT;
  assign keep         = !excess[12] && (excess != 13'd0);
  assign distance     = excess[12] ? -excess : excess;
  assign distance_sat = (distance > 13'd63) ? 6'd63 : distance[5:0];
  assign next_code    = (keep ? code : code & ~trial) | (trial >> 1);

  // Nearer of the last kept and the last rejected trial, when both were counted
  assign chosen = (code != 6'd0 && code != 6'd63 && below < above) ? code + 6'd1 : code;

  // ===========================================================================
  // Step timer, window and counter clear
  // ===========================================================================

  always_ff @(posedge ref_gated or negedge awake)
    if (!awake)                      timer <= 8'd0;
    else if (!busy)                  timer <= 8'd0;
    else if (timer == FINISH)        timer <= 8'd0;
    else if (timer == READ && !last) timer <= 8'd1;
    else                             timer <= timer + 8'd1;

  always_ff @(posedge ref_gated or negedge awake)
    if (!awake)                   window <= 1'b0;
    else if (timer == WINDOW_ON)  window <= 1'b1;
    else if (timer == WINDOW_OFF) window <= 1'b0;

  // The counter is cleared asynchronously while its clock is stopped.
  always_ff @(posedge ref_gated or negedge awake)
    if (!awake)                      clear_n <= 1'b0;
    else if (!busy || timer == READ) clear_n <= 1'b0;
    else if (timer == CLEAR_END)     clear_n <= 1'b1;

  // ===========================================================================
  // Trial distances
  // ===========================================================================

  always_ff @(posedge ref_gated or negedge awake)
    if (!awake) begin
      above <= 6'd0;
      below <= 6'd0;
    end else if (busy && timer == 8'd0) begin
      above <= 6'd0;
      below <= 6'd0;
    end else if (busy && timer == READ) begin
      if (keep) above <= distance_sat;
      else      below <= distance_sat;
    end

  // ===========================================================================
  // Requests to the held state
  // ===========================================================================

  assign begin_search = !busy && start;
  assign load         = busy && (timer == 8'd0 || timer == READ || timer == FINISH);
  assign finish       = busy && timer == FINISH;
  assign value        = (timer == 8'd0) ? 6'b100000 : (timer == FINISH) ? chosen : next_code;

endmodule
