// =============================================================================
// bandsel.sv
// Band-select search of the VCO's capacitor bank
// =============================================================================

`timescale 1ns / 1ps

// cal_start is a rising-edge request, taken on ref_clk once synchronised. An
// edge while a search runs is ignored, and a level that is already high when
// rst_n releases counts as an edge.

module bandsel #(
  parameter int TARGET = 2440    // div4 edges in 128 ref_clk cycles, 1 MHz each
) (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       div4,
  input  logic       pd,
  input  logic       cal_start,
  output logic [5:0] code,
  output logic       cal_done
);

  // Step timing in ref_clk cycles from the code change
  localparam logic [7:0] CLEAR_END  = 8'd7;
  localparam logic [7:0] WINDOW_ON  = 8'd15;
  localparam logic [7:0] WINDOW_OFF = 8'd143;
  localparam logic [7:0] READ       = 8'd147;
  localparam logic [7:0] FINISH     = 8'd148;

  localparam logic [12:0] TARGET_COUNT = 13'(TARGET);

  logic        ref_gated;
  logic        div4_gated;
  logic        wake_n;
  logic        wake_meta;
  logic        awake;
  logic        start_meta;
  logic        start_sync;
  logic        start_seen;
  logic        start;
  logic        busy;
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
  // Power-down clock gates
  // ===========================================================================

  sg13g2_lgcp_1 u_ref_gate (
    .GCLK (ref_gated),
    .CLK  (ref_clk),
    .GATE (~pd)
  );

  sg13g2_lgcp_1 u_div4_gate (
    .GCLK (div4_gated),
    .CLK  (div4),
    .GATE (~pd)
  );

  // ===========================================================================
  // Release synchroniser
  // ===========================================================================

  // pd falls at any phase of ref_clk, so the first gated edge can be a runt.
  // That edge cannot upset the search. The timer, window, clear and distances
  // are still held in reset by awake, and code, busy, cal_done and start_seen
  // change only while awake is high, which is one full edge later. Only the
  // synchroniser stages may go metastable on it, and each has a whole cycle
  // to settle before its output is used.
  assign wake_n = rst_n & ~pd;

  always_ff @(posedge ref_gated or negedge wake_n)
    if (!wake_n) {awake, wake_meta} <= 2'b00;
    else         {awake, wake_meta} <= {wake_meta, 1'b1};

  // ===========================================================================
  // Start request
  // ===========================================================================

  // start_seen follows the input only while awake, so an edge that arrives
  // with the release waits until the search state has left reset.
  always_ff @(posedge ref_gated or negedge rst_n)
    if (!rst_n) {start_sync, start_meta} <= 2'b00;
    else        {start_sync, start_meta} <= {start_meta, cal_start};

  always_ff @(posedge ref_gated or negedge rst_n)
    if (!rst_n)     start_seen <= 1'b0;
    else if (awake) start_seen <= start_sync;

  assign start = awake & start_sync & ~start_seen;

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
  // Code and status
  // ===========================================================================

  // Held through power-down, and changed only while awake.
  always_ff @(posedge ref_gated or negedge rst_n)
    if (!rst_n) begin
      code     <= 6'd32;
      busy     <= 1'b0;
      cal_done <= 1'b0;
    end else if (awake) begin
      if (!busy) begin
        if (start) begin
          busy     <= 1'b1;
          cal_done <= 1'b0;
        end
      end else if (timer == 8'd0) begin
        code     <= 6'b100000;
        cal_done <= 1'b0;
      end else if (timer == READ) begin
        code <= next_code;
      end else if (timer == FINISH) begin
        code     <= chosen;
        busy     <= 1'b0;
        cal_done <= 1'b1;
      end
    end

endmodule
