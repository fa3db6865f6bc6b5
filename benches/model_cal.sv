// =============================================================================
// model_cal.sv
// Calibration of the model by the band-select logic
// =============================================================================

`timescale 1fs / 1fs

module model_cal;

  localparam real TARGET_HZ = 2.44e9;
  localparam int  LIMIT     = 2000;

  real        vdd  = 1.2;
  real        vss  = 0.0;
  real        iref = 50e-6;
  logic       ref_clk   = 1'b0;
  // Reset and pd start released, so that asserting them at the first
  // calibration gives the edges that the logic's asynchronous resets need.
  logic       rst_n     = 1'b1;
  logic       pd        = 1'b0;
  logic       cal_start = 1'b0;
  logic [5:0] code;
  logic       cal_done;
  logic       lo_p, lo_n, div4;

  baftank model (
    .vdd (vdd),  .vss (vss),  .iref (iref), .pd (pd),
    .b0 (code[0]), .b1 (code[1]), .b2 (code[2]), .b3 (code[3]), .b4 (code[4]), .b5 (code[5]),
    .lo_p (lo_p), .lo_n (lo_n), .div4 (div4)
  );

  bandsel search (
    .rst_n (rst_n), .ref_clk (ref_clk), .div4 (div4), .pd (pd),
    .cal_start (cal_start), .code (code), .cal_done (cal_done)
  );

  // 32 MHz reference
  always #15625000 ref_clk = ~ref_clk;

  // ===========================================================================
  // Target placement
  // ===========================================================================

  // Capacitance offset that puts the target at fraction of the way from the
  // frequency of code low to that of code low + 1, by bisection. The point
  // falls with the offset even where a faulty step runs backwards.
  function automatic real offset_at(input int low, input real fraction);
    real below, above, middle, point;
    below = -400e-15;
    above = 400e-15;
    for (int step = 0; step < 60; step++) begin
      middle = 0.5 * (below + above);
      model.c_offset = middle;
      point = (1.0 - fraction) * model.frequency(low) + fraction * model.frequency(low + 1);
      if (point > TARGET_HZ) below = middle;
      else above = middle;
    end
    model.c_offset = 0.0;
    if (point - TARGET_HZ > 1e3 || TARGET_HZ - point > 1e3) begin
      $display("model error: no offset within 400 fF places the target in step %0d", low);
      $fatal(1);
    end
    return 0.5 * (below + above);
  endfunction

  // ===========================================================================
  // One calibration
  // ===========================================================================

  // pd is released phase of a div4 period after the ref_clk edge, at the
  // frequency of the code held in power-down. The model's oscillation starts
  // from the release and the logic's timing from ref_clk, so every count
  // window opens that much earlier against div4.
  task automatic calibrate(input string name, input real offset, input real phase);
    real frequency;
    real delay;
    int  cycles;
    model.c_offset = offset;
    pd        = 1'b1;
    rst_n     = 1'b0;
    cal_start = 1'b0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    delay = phase * 4.0 / model.frequency(code) * 1e15;
    if (delay > 0.0) #(delay);
    pd = 1'b0;
    repeat (2) @(posedge ref_clk);
    cal_start = 1'b1;
    repeat (2) @(posedge ref_clk);
    cal_start = 1'b0;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < LIMIT) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (cal_done !== 1'b1) begin
      $display("calibration %s phase %.4f timeout code %0d", name, phase, code);
    end else begin
      frequency = model.frequency(code);
      $display("calibration %s phase %.4f delay_ps %.1f code %0d f_hz %.6e error_mhz %.4f cycles %0d",
               name, phase, delay * 1e-3, code, frequency, (frequency - TARGET_HZ) / 1e6, cycles);
    end
  endtask

  // ===========================================================================
  // Placements
  // ===========================================================================

  // One line per calibration: name, code low, fraction and phase. The target
  // is put at that fraction of the step from low to low + 1 before the
  // search, and a low of -1 leaves the model's own band.
  string          path;
  integer         file, found;
  reg [8*32-1:0]  label;
  int             low;
  real            fraction;
  real            phase;

  initial begin
    #1;
    if (!$value$plusargs("placements=%s", path)) begin
      $display("model error: no +placements=PATH");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model error: placement file not found");
      $fatal(1);
    end
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %d %f %f\n", label, low, fraction, phase);
      if (found == -1) break;
      if (found != 4 || low < -1 || low > 62 || fraction < 0.0 || fraction > 1.0 || phase < 0.0 || phase >= 1.0) begin
        $display("model error: garbled placement line");
        $fatal(1);
      end
      if (low < 0) calibrate($sformatf("%0s", label), 0.0, phase);
      else         calibrate($sformatf("%0s", label), offset_at(low, fraction), phase);
    end
    $fclose(file);
    $display("calibrations done");
    $finish;
  end

endmodule
