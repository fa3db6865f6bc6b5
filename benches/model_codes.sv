// =============================================================================
// model_codes.sv
// Model frequency and amplitude at every code
// =============================================================================

`timescale 1fs / 1fs

module model_codes;

  localparam int CYCLES = 1000;

  real        vdd  = 1.2;
  real        vss  = 0.0;
  real        iref = 50e-6;
  logic       pd   = 1'b1;
  logic [5:0] code = 6'd0;
  logic       lo_p, lo_n, div4;
  real        start, stop;

  baftank model (
    .vdd (vdd),  .vss (vss),  .iref (iref), .pd (pd),
    .b0 (code[0]), .b1 (code[1]), .b2 (code[2]), .b3 (code[3]), .b4 (code[4]), .b5 (code[5]),
    .lo_p (lo_p), .lo_n (lo_n), .div4 (div4)
  );

  // Frequency from the LO pin over whole cycles
  initial begin
    #10ns pd = 1'b0;
    for (int value = 0; value < 64; value++) begin
      code = value;
      repeat (4) @(posedge lo_p);
      start = $realtime;
      repeat (CYCLES) @(posedge lo_p);
      stop = $realtime;
      $display("code %0d f_hz %.9e amplitude_v %.5f", value, CYCLES / ((stop - start) * 1e-15),
               model.amplitude(value));
    end
    $finish;
  end

endmodule
