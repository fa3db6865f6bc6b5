// =============================================================================
// bandsel_hold.sv
// Always-on state of the band-select logic
// =============================================================================

`timescale 1ns / 1ps

// This block stays powered in power-down, while bandsel_search is switched
// off. Every input from bandsel_search passes an AND with awake first, so a
// floating input only reaches the gate of a NAND whose other input holds its
// output, and draws no current.

module bandsel_hold (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       pd,
  input  logic       begin_search,
  input  logic       load,
  input  logic [5:0] value,
  input  logic       finish,
  output logic       ref_gated,
  output logic       awake,
  output logic       busy,
  output logic [5:0] code,
  output logic       cal_done
);

  logic       wake_n;
  logic       wake_meta;
  logic       begin_iso;
  logic       load_iso;
  logic       finish_iso;
  logic [5:0] value_iso;

  // ===========================================================================
  // Power-down clock gate
  // ===========================================================================

  sg13g2_lgcp_1 u_ref_gate (
    .GCLK (ref_gated),
    .CLK  (ref_clk),
    .GATE (~pd)
  );

  // ===========================================================================
  // Release synchroniser
  // ===========================================================================

  // pd falls at any phase of ref_clk, so the first gated edge can be a runt.
  // awake holds bandsel_search in reset until two edges later, long after its
  // supply has come back, and code, busy and cal_done change only while awake
  // is high, so the runt can move only wake_meta.
  assign wake_n = rst_n & ~pd;

  always_ff @(posedge ref_gated or negedge wake_n)
    if (!wake_n) {awake, wake_meta} <= 2'b00;
    else         {awake, wake_meta} <= {wake_meta, 1'b1};

  // ===========================================================================
  // Isolation
  // ===========================================================================

  sg13g2_and2_1 u_iso_begin  (.A (begin_search), .B (awake), .X (begin_iso));
  sg13g2_and2_1 u_iso_load   (.A (load),         .B (awake), .X (load_iso));
  sg13g2_and2_1 u_iso_finish (.A (finish),       .B (awake), .X (finish_iso));

  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : g_iso_value
    sg13g2_and2_1 u_iso_value (.A (value[bit_index]), .B (awake), .X (value_iso[bit_index]));
  end

  // ===========================================================================
  // Code and status, held through power-down
  // ===========================================================================

  always_ff @(posedge ref_gated or negedge rst_n)
    if (!rst_n) begin
      code     <= 6'd32;
      busy     <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      if (begin_iso) begin
        busy     <= 1'b1;
        cal_done <= 1'b0;
      end
      if (load_iso) code <= value_iso;
      if (finish_iso) begin
        busy     <= 1'b0;
        cal_done <= 1'b1;
      end
    end

endmodule
