// =============================================================================
// logic_bench.sv
// Self-checking band-select cases around the VCO model
// =============================================================================

`timescale 1ns / 1ps

module logic_bench;

  localparam real REF_HALF      = 15.625;
  localparam real F_TARGET      = 2.44e9;
  localparam real TIE_HZ        = 1.0e6;
  localparam int  SETTLE_MIN    = 8;
  localparam int  SEARCH_CYCLES = 1000;

  logic       rst_n;
  logic       ref_clk;
  logic       pd;
  logic       cal_start;
  logic [5:0] code;
  logic       cal_done;
  logic       lo_p;
  logic       lo_n;
  logic       div4;

  real vdd;
  real vss;
  real iref;

  baftank vco (
    .vdd  (vdd),
    .vss  (vss),
    .iref (iref),
    .pd   (pd),
    .b0   (code[0]),
    .b1   (code[1]),
    .b2   (code[2]),
    .b3   (code[3]),
    .b4   (code[4]),
    .b5   (code[5]),
    .lo_p (lo_p),
    .lo_n (lo_n),
    .div4 (div4)
  );

  bandsel dut (
    .rst_n     (rst_n),
    .ref_clk   (ref_clk),
    .div4      (div4),
    .pd        (pd),
    .cal_start (cal_start),
    .code      (code),
    .cal_done  (cal_done)
  );

  initial ref_clk = 1'b0;
  always #(REF_HALF) ref_clk = ~ref_clk;

  // ===========================================================================
  // Monitors
  // ===========================================================================

  // Cycles since the code last changed or pd last fell, judged at each
  // opening of the count window
  int since_change;
  int settle_violations;
  int windows;
  int finishes;
  int trials[$];

  always @(posedge ref_clk) since_change = since_change + 1;
  always @(code or negedge pd) since_change = 0;

  always @(posedge dut.u_search.window) begin
    windows = windows + 1;
    trials.push_back(code);
    if (since_change < SETTLE_MIN) begin
      settle_violations = settle_violations + 1;
      $display("note: count window opened %0d cycles after a change at %0.1f ns", since_change, $realtime);
    end
  end

  always @(posedge cal_done) finishes = finishes + 1;

  // ===========================================================================
  // Target placement and expected codes
  // ===========================================================================

  // The target is placed at a fractional code, interpolated in tank
  // capacitance between the two codes beside it, by way of 1/f^2, which is
  // linear in c_offset.
  task automatic place(input real position);
    real base[0:63];
    real slope;
    real wanted;
    int  low;
    vco.c_offset = 0.0;
    for (int k = 0; k < 64; k = k + 1) base[k] = 1.0 / vco.frequency(k) ** 2;
    vco.c_offset = 1e-15;
    slope = (1.0 / vco.frequency(0) ** 2 - base[0]) / 1e-15;
    low = $floor(position);
    if (low < 0)  low = 0;
    if (low > 62) low = 62;
    wanted = base[low] + (position - low) * (base[low + 1] - base[low]);
    vco.c_offset = (1.0 / F_TARGET ** 2 - wanted) / slope;
  endtask

  // Codes whose frequency lies within TIE_HZ of the nearest one's distance
  function automatic logic [63:0] accepted();
    real error[0:63];
    real best;
    logic [63:0] mask;
    best = 1e30;
    for (int k = 0; k < 64; k = k + 1) begin
      error[k] = vco.frequency(k) - F_TARGET;
      if (error[k] < 0) error[k] = -error[k];
      if (error[k] < best) best = error[k];
    end
    mask = '0;
    for (int k = 0; k < 64; k = k + 1)
      if (error[k] <= best + TIE_HZ) mask[k] = 1'b1;
    return mask;
  endfunction

  function automatic string codes(input logic [63:0] mask);
    string text;
    text = "";
    for (int k = 0; k < 64; k = k + 1)
      if (mask[k]) begin
        if (text.len() > 0) text = {text, ","};
        text = {text, $sformatf("%0d", k)};
      end
    return text;
  endfunction

  function automatic string trial_list(input int from);
    string text;
    text = "";
    for (int k = from; k < trials.size(); k = k + 1) begin
      if (text.len() > 0) text = {text, ","};
      text = {text, $sformatf("%0d", trials[k])};
    end
    if (text.len() == 0) text = "none";
    return text;
  endfunction

  function automatic string late(input bit finished);
    string text;
    text = "";
    if (!finished) text = "  (no finish)";
    return text;
  endfunction

  // ===========================================================================
  // Stimulus
  // ===========================================================================

  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  task automatic reset_logic();
    cal_start = 1'b0;
    pd        = 1'b0;
    @(posedge ref_clk);
    #3.1 rst_n = 1'b0;
    cycles(4);
    #5.3 rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic pulse_start();
    @(posedge ref_clk);
    #4.2 cal_start = 1'b1;
    cycles(4);
    #4.2 cal_start = 1'b0;
  endtask

  // Waits for the next finish, at most limit cycles
  task automatic wait_finish(input int limit, output bit finished);
    int earlier;
    earlier  = finishes;
    finished = 1'b0;
    for (int k = 0; k < limit && !finished; k = k + 1) begin
      @(posedge ref_clk);
      if (finishes != earlier) finished = 1'b1;
    end
  endtask

  // Waits for the count window to have opened n more times, at most limit cycles
  task automatic wait_windows(input int n, input int limit);
    int target;
    target = windows + n;
    for (int k = 0; k < limit && windows < target; k = k + 1) @(posedge ref_clk);
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================

  int failures;
  int cases;

  task automatic report(input string name, input bit pass, input string detail);
    cases = cases + 1;
    if (!pass) failures = failures + 1;
    $display("case %-26s %s  %s", name, pass ? "pass" : "FAIL", detail);
    $fflush();
  endtask

  // Plain search from reset with the target at a fractional code
  task automatic search_case(input string name, input real position);
    logic [63:0] mask;
    int          first;
    int          violations;
    bit          finished;
    bit          pass;
    reset_logic();
    place(position);
    mask       = accepted();
    first      = trials.size();
    violations = settle_violations;
    pulse_start();
    wait_finish(SEARCH_CYCLES, finished);
    pass = finished && cal_done === 1'b1 && mask[code] === 1'b1 && settle_violations == violations
           && trials.size() - first == 6 && trials[first] == 32;
    report(name, pass, $sformatf("code %0d  expected %s  trials %s%s", code, codes(mask),
           trial_list(first), late(finished)));
  endtask

  // pd in the third count window, released without a new cal_start
  task automatic pd_in_search();
    logic [63:0] mask;
    int          first;
    int          violations;
    bit          finished;
    bit          pass;
    reset_logic();
    place(43.7);
    mask       = accepted();
    violations = settle_violations;
    pulse_start();
    wait_windows(3, SEARCH_CYCLES);
    cycles(40);
    #5.1 pd = 1'b1;
    cycles(100);
    pass = cal_done === 1'b0;
    #12.7 pd = 1'b0;
    first = trials.size();
    wait_finish(SEARCH_CYCLES, finished);
    pass = pass && finished && cal_done === 1'b1 && mask[code] === 1'b1 && settle_violations == violations
           && trials.size() - first == 6 && trials[first] == 32;
    report("pd_in_search", pass, $sformatf("code %0d  expected %s  trials after release %s%s", code, codes(mask),
           trial_list(first), late(finished)));
  endtask

  // pd after a finished search holds the code, even when the target moves
  task automatic pd_after_finish();
    logic [63:0] mask;
    logic [5:0]  held;
    int          opened;
    bit          finished;
    bit          pass;
    reset_logic();
    place(43.7);
    mask = accepted();
    pulse_start();
    wait_finish(SEARCH_CYCLES, finished);
    held = code;
    pass = finished && mask[code] === 1'b1;
    cycles(10);
    #7.7 pd = 1'b1;
    place(20.3);
    for (int k = 0; k < 20; k = k + 1) begin
      cycles(10);
      pass = pass && code === held && cal_done === 1'b1;
    end
    #2.9 pd = 1'b0;
    opened = windows;
    for (int k = 0; k < 2 * SEARCH_CYCLES; k = k + 1) begin
      @(posedge ref_clk);
      pass = pass && code === held && cal_done === 1'b1;
    end
    pass = pass && windows == opened;
    report("pd_after_finish", pass, $sformatf("code %0d  held %0d  windows after release %0d", code, held,
           windows - opened));
  endtask

  // cal_start rises with the release, after a finished search; the target
  // moves in power-down, so the new search must run whole
  task automatic start_with_release_idle();
    logic [63:0] mask;
    int          first;
    int          violations;
    bit          finished;
    bit          pass;
    reset_logic();
    place(43.7);
    pulse_start();
    wait_finish(SEARCH_CYCLES, finished);
    pass = finished;
    cycles(10);
    #7.7 pd = 1'b1;
    place(27.65);
    mask = accepted();
    cycles(50);
    violations = settle_violations;
    first      = trials.size();
    pd         = 1'b0;
    cal_start  = 1'b1;
    wait_finish(SEARCH_CYCLES, finished);
    cal_start = 1'b0;
    pass = pass && finished && cal_done === 1'b1 && mask[code] === 1'b1 && settle_violations == violations
           && trials.size() - first == 6 && trials[first] == 32;
    report("start_with_release_idle", pass, $sformatf("code %0d  expected %s  trials after release %s%s", code,
           codes(mask), trial_list(first), late(finished)));
  endtask

  // cal_start rises with the release of a search stopped by pd
  task automatic start_with_release_search();
    logic [63:0] mask;
    int          first;
    int          violations;
    bit          finished;
    bit          pass;
    reset_logic();
    place(11.7);
    mask       = accepted();
    violations = settle_violations;
    pulse_start();
    wait_windows(2, SEARCH_CYCLES);
    cycles(70);
    #9.4 pd = 1'b1;
    cycles(30);
    @(posedge ref_clk);
    first     = trials.size();
    pd        = 1'b0;
    cal_start = 1'b1;
    wait_finish(SEARCH_CYCLES, finished);
    cal_start = 1'b0;
    pass = finished && cal_done === 1'b1 && mask[code] === 1'b1 && settle_violations == violations
           && trials.size() - first == 6 && trials[first] == 32;
    report("start_with_release_search", pass, $sformatf("code %0d  expected %s  trials after release %s%s", code,
           codes(mask), trial_list(first), late(finished)));
  endtask

  // rst_n in the middle of a count window, then a fresh search
  task automatic reset_in_count();
    logic [63:0] mask;
    int          first;
    int          opened;
    bit          finished;
    bit          pass;
    reset_logic();
    place(35.3);
    mask = accepted();
    pulse_start();
    wait_windows(4, SEARCH_CYCLES);
    cycles(60);
    #6.6 rst_n = 1'b0;
    #1.0 pass = code === 6'd32 && cal_done === 1'b0;
    cycles(3);
    #8.8 rst_n = 1'b1;
    opened = windows;
    cycles(300);
    pass = pass && code === 6'd32 && cal_done === 1'b0 && windows == opened;
    first = trials.size();
    pulse_start();
    wait_finish(SEARCH_CYCLES, finished);
    pass = pass && finished && cal_done === 1'b1 && mask[code] === 1'b1 && trials.size() - first == 6;
    report("reset_in_count", pass, $sformatf("code %0d  expected %s  trials after reset %s%s", code,
           codes(mask), trial_list(first), late(finished)));
  endtask

  // ===========================================================================
  // Sequence
  // ===========================================================================

  initial begin
    vdd               = 1.2;
    vss               = 0.0;
    iref              = 50e-6;
    rst_n             = 1'b0;
    pd                = 1'b0;
    cal_start         = 1'b0;
    since_change      = 0;
    settle_violations = 0;
    windows           = 0;
    finishes          = 0;
    failures          = 0;
    cases             = 0;
    #10;

    // Final codes at 0 and 3 modulo 4
    search_case("code_28_from_27p65", 27.65);
    search_case("code_44_from_43p7",  43.7);
    search_case("code_12_from_11p7",  11.7);
    search_case("code_35_from_35p3",  35.3);
    search_case("code_19_from_19p3",  19.3);
    search_case("code_3_from_3p3",    3.3);

    // Range ends
    search_case("above_code_0",       -1.5);
    search_case("below_code_63",      64.5);

    // Tail steps
    search_case("tail_15_16_at_15p3", 15.3);
    search_case("tail_15_16_at_15p7", 15.7);
    search_case("tail_31_32_at_31p3", 31.3);
    search_case("tail_31_32_at_31p7", 31.7);
    search_case("tail_47_48_at_47p3", 47.3);
    search_case("tail_47_48_at_47p7", 47.7);

    // Power-down, release and reset
    pd_in_search();
    pd_after_finish();
    start_with_release_idle();
    start_with_release_search();
    reset_in_count();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
