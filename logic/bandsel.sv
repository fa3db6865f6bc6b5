// =============================================================================
// bandsel.sv
// Band-select logic of the VCO's capacitor bank
// =============================================================================

`timescale 1ns / 1ps

// The logic is two blocks, each taken through the flow on its own. The search
// runs from a ground that a footer switch opens in power-down, because its
// registers and gates leak about 3 uA at ff_hot, and only the held state stays
// powered. See bandsel_hold and bandsel_search.

module bandsel #(
  parameter int TARGET = 2440
) (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       div4,
  input  logic       pd,
  input  logic       cal_start,
  output logic [5:0] code,
  output logic       cal_done
);

  logic       ref_gated;
  logic       awake;
  logic       busy;
  logic       begin_search;
  logic       load;
  logic [5:0] value;
  logic       finish;

  bandsel_hold u_hold (
    .rst_n        (rst_n),
    .ref_clk      (ref_clk),
    .pd           (pd),
    .begin_search (begin_search),
    .load         (load),
    .value        (value),
    .finish       (finish),
    .ref_gated    (ref_gated),
    .awake        (awake),
    .busy         (busy),
    .code         (code),
    .cal_done     (cal_done)
  );

  bandsel_search #(.TARGET (TARGET)) u_search (
    .ref_gated    (ref_gated),
    .div4         (div4),
    .pd           (pd),
    .cal_start    (cal_start),
    .awake        (awake),
    .busy         (busy),
    .code         (code),
    .begin_search (begin_search),
    .load         (load),
    .value        (value),
    .finish       (finish)
  );

endmodule
