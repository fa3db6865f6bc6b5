// =============================================================================
// bandsel_count.sv
// div4 edge counter of the band-select logic
// =============================================================================

`timescale 1ns / 1ps

module bandsel_count (
  input  logic        div4,
  input  logic        clear_n,
  input  logic        window,
  output logic [11:0] count
);

  logic       window_meta;
  logic       window_sync;
  logic       count_clk;
  logic [1:0] phase;
  logic       quarter_clk;
  logic [9:0] quarters;

  // Window synchroniser
  always_ff @(posedge div4 or negedge clear_n)
    if (!clear_n) {window_sync, window_meta} <= 2'b00;
    else          {window_sync, window_meta} <= {window_meta, window};

  sg13g2_lgcp_1 u_window_gate (
    .GCLK (count_clk),
    .CLK  (div4),
    .GATE (window_sync)
  );

  // Prescaler, the only stage at the full div4 rate
  always_ff @(posedge count_clk or negedge clear_n)
    if (!clear_n) phase <= 2'b00;
    else          phase <= {phase[0], ~phase[1]};

  // Quarter-rate counter
  // The clock rises when phase[1] falls, on every fourth counted edge from 0,
  // so the quarters and the decoded phase form the count in plain binary.
  assign quarter_clk = ~phase[1];

  always_ff @(posedge quarter_clk or negedge clear_n)
    if (!clear_n) quarters <= '0;
    else          quarters <= quarters + 10'd1;

  assign count = {quarters, phase[1], phase[1] ^ phase[0]};

endmodule
