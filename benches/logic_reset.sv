// =============================================================================
// logic_reset.sv
// Unknown outputs of the band-select logic after reset
// =============================================================================

`timescale 1ns / 1ps

module logic_reset;

  localparam real REF_HALF  = 15.625;
  localparam real DIV4_HALF = 0.8197;
  localparam real WAKE      = 30.0;

  logic       rst_n;
  logic       ref_clk;
  logic       div4;
  logic       pd;
  logic       cal_start;
  logic [5:0] code;
  logic       cal_done;

  int checks;
  int unknowns;
  bit checking;
  int k;

  bandsel dut (
    .rst_n     (rst_n),
    .ref_clk   (ref_clk),
    .div4      (div4),
    .pd        (pd),
    .cal_start (cal_start),
    .code      (code),
    .cal_done  (cal_done)
  );

  // ===========================================================================
  // Clocks
  // ===========================================================================

  initial ref_clk = 1'b0;
  always #(REF_HALF) ref_clk = ~ref_clk;

  // div4 near 2.44 GHz / 4, held low in power-down and for the wake-up delay
  initial begin
    div4 = 1'b0;
    forever begin
      if (pd !== 1'b0) begin
        div4 = 1'b0;
        @(negedge pd);
        #(WAKE);
      end else begin
        #(DIV4_HALF) div4 = ~div4;
      end
    end
  end

  // ===========================================================================
  // Checks
  // ===========================================================================

  task automatic check();
    checks = checks + 1;
    if ($isunknown(code)) begin
      unknowns = unknowns + 1;
      $display("unknown code %b at %0.3f ns", code, $realtime);
    end
    if ($isunknown(cal_done)) begin
      unknowns = unknowns + 1;
      $display("unknown cal_done %b at %0.3f ns", cal_done, $realtime);
    end
  endtask

  always @(negedge ref_clk)     if (checking) check();
  always @(posedge ref_clk) #1  if (checking) check();
  always @(pd or rst_n or cal_start) #0.001 if (checking) check();

  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  // pd pulse placed at an offset from the rising ref_clk edge
  task automatic pd_pulse(input real offset, input int length);
    @(posedge ref_clk);
    #(offset) pd = 1'b1;
    cycles(length);
    #(offset) pd = 1'b0;
  endtask

  // ===========================================================================
  // Sequence
  // ===========================================================================

  initial begin
    checks    = 0;
    unknowns  = 0;
    checking  = 1'b0;
    rst_n     = 1'b1;
    pd        = 1'b0;
    cal_start = 1'b0;

    // Reset asserted with both clocks running
    cycles(20);
    #7.3 rst_n = 1'b0;
    checking = 1'b1;
    cycles(10);
    #11.1 rst_n = 1'b1;
    cycles(50);

    // Power-down while idle
    pd_pulse(3.0, 20);
    cycles(20);

    // Power-down in a search, at several phases of ref_clk
    #2.0 cal_start = 1'b1;
    cycles(4);
    cal_start = 1'b0;
    cycles(300);
    pd_pulse(0.0, 30);
    cycles(200);
    pd_pulse(15.625, 7);
    cycles(100);
    pd_pulse(31.0, 3);
    cycles(1000);

    // Power-down after a finished search, short and long pulses
    for (k = 0; k < 12; k = k + 1) begin
      pd_pulse(0.37 + 2.6 * k, 1 + (k % 5) * 9);
      cycles(3 + k);
    end

    // cal_start with the release
    @(posedge ref_clk);
    #5.0 pd = 1'b1;
    cycles(15);
    #9.0;
    pd        = 1'b0;
    cal_start = 1'b1;
    cycles(6);
    cal_start = 1'b0;
    cycles(400);

    // Reset during power-down, released in either order
    #4.0 pd = 1'b1;
    cycles(5);
    #1.0 rst_n = 1'b0;
    cycles(5);
    #2.0 rst_n = 1'b1;
    cycles(5);
    #3.0 pd = 1'b0;
    cycles(20);
    #1.0 rst_n = 1'b0;
    cycles(3);
    #1.0 pd = 1'b1;
    cycles(3);
    #1.0 pd = 1'b0;
    cycles(3);
    #1.0 rst_n = 1'b1;
    cycles(50);

    // Reset in the middle of a count
    cal_start = 1'b1;
    cycles(60);
    #8.0 rst_n = 1'b0;
    cycles(2);
    #8.0 rst_n = 1'b1;
    cal_start = 1'b0;
    cycles(30);
    cal_start = 1'b1;
    cycles(1200);

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
