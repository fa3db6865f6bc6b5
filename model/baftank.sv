// =============================================================================
// baftank.sv
// Real-number model of the VCO macro
// =============================================================================

`timescale 1fs / 1fs

module baftank (
  input  real  vdd,
  input  real  vss,
  input  real  iref,
  input  logic pd,
  input  logic b0, b1, b2, b3, b4, b5,
  output logic lo_p,
  output logic lo_n,
  output logic div4
);

  localparam real PI         = 3.14159265358979;
  localparam real IREF_NOM   = 50e-6;
  localparam real F_REF      = 2.44e9;
  localparam int  PARAMETERS = 44;

  // ===========================================================================
  // Parameters from block runs
  // ===========================================================================

  // Coil, parallel equivalent across the band
  real l_coil;          // H
  real c_coil;          // F, the coil's own differential capacitance
  real g_coil;          // S at F_REF, falls as 1/f^2

  // Bank, every bit off, and each bit's addition
  real c_bank;
  real g_bank;
  real c_bit [0:5];
  real g_bit [0:5];

  // Buffer, divider and wiring at 0.9 V peak
  real c_load;
  real g_load;

  // At each code[5:3], the tail current, and the pair's capacitance with the
  // loads' and bank's large-signal excess at the setting's first and last
  // code, each at that code's amplitude and frequency
  real i_tail  [0:7];
  real c_first [0:7];
  real c_last  [0:7];

  // Release to the first edge
  real t_wake;

  // Added tank capacitance, zero unless a testbench places the target
  real c_offset;

  // ===========================================================================
  // Parameter file
  // ===========================================================================

  string          path;
  string          line;
  reg [8*32-1:0]  name;
  real            value;
  integer         file, found, count;

  task automatic fail(input reg [8*80-1:0] reason);
    $display("model error: %0s", reason);
    $fatal(1);
  endtask

  task automatic assign_parameter(input reg [8*32-1:0] key, input real number);
    case (key)
      "l_coil":   l_coil     = number;
      "c_coil":   c_coil     = number;
      "g_coil":   g_coil     = number;
      "c_bank":   c_bank     = number;
      "g_bank":   g_bank     = number;
      "c_load":   c_load     = number;
      "g_load":   g_load     = number;
      "t_wake":   t_wake     = number;
      "c_bit0":   c_bit[0]   = number;
      "c_bit1":   c_bit[1]   = number;
      "c_bit2":   c_bit[2]   = number;
      "c_bit3":   c_bit[3]   = number;
      "c_bit4":   c_bit[4]   = number;
      "c_bit5":   c_bit[5]   = number;
      "g_bit0":   g_bit[0]   = number;
      "g_bit1":   g_bit[1]   = number;
      "g_bit2":   g_bit[2]   = number;
      "g_bit3":   g_bit[3]   = number;
      "g_bit4":   g_bit[4]   = number;
      "g_bit5":   g_bit[5]   = number;
      "i_tail0":  i_tail[0]  = number;
      "i_tail1":  i_tail[1]  = number;
      "i_tail2":  i_tail[2]  = number;
      "i_tail3":  i_tail[3]  = number;
      "i_tail4":  i_tail[4]  = number;
      "i_tail5":  i_tail[5]  = number;
      "i_tail6":  i_tail[6]  = number;
      "i_tail7":  i_tail[7]  = number;
      "c_first0": c_first[0] = number;
      "c_first1": c_first[1] = number;
      "c_first2": c_first[2] = number;
      "c_first3": c_first[3] = number;
      "c_first4": c_first[4] = number;
      "c_first5": c_first[5] = number;
      "c_first6": c_first[6] = number;
      "c_first7": c_first[7] = number;
      "c_last0":  c_last[0]  = number;
      "c_last1":  c_last[1]  = number;
      "c_last2":  c_last[2]  = number;
      "c_last3":  c_last[3]  = number;
      "c_last4":  c_last[4]  = number;
      "c_last5":  c_last[5]  = number;
      "c_last6":  c_last[6]  = number;
      "c_last7":  c_last[7]  = number;
      default: begin
        $display("model error: unknown parameter %0s", key);
        $fatal(1);
      end
    endcase
  endtask

  // A value left at UNSET was missing from the file.
  localparam real UNSET = -1.0e300;

  task automatic unset_parameters;
    int k;
    l_coil = UNSET;
    c_coil = UNSET;
    g_coil = UNSET;
    c_bank = UNSET;
    g_bank = UNSET;
    c_load = UNSET;
    g_load = UNSET;
    t_wake = UNSET;
    for (k = 0; k < 6; k = k + 1) begin
      c_bit[k] = UNSET;
      g_bit[k] = UNSET;
    end
    for (k = 0; k < 8; k = k + 1) begin
      i_tail[k]  = UNSET;
      c_first[k] = UNSET;
      c_last[k]  = UNSET;
    end
  endtask

  function automatic bit any_unset;
    int k;
    if (l_coil == UNSET || c_coil == UNSET || g_coil == UNSET || c_bank == UNSET) return 1;
    if (g_bank == UNSET || c_load == UNSET || g_load == UNSET || t_wake == UNSET) return 1;
    for (k = 0; k < 6; k = k + 1)
      if (c_bit[k] == UNSET || g_bit[k] == UNSET) return 1;
    for (k = 0; k < 8; k = k + 1)
      if (i_tail[k] == UNSET || c_first[k] == UNSET || c_last[k] == UNSET) return 1;
    return 0;
  endfunction

  initial begin
    c_offset = 0.0;
    count    = 0;
    unset_parameters();
    if (!$value$plusargs("model_params=%s", path)) fail("no +model_params=PATH");
    file = $fopen(path, "r");
    if (file == 0) fail("parameter file not found");
    while ($fgets(line, file)) begin
      if (line.len() <= 1 || line.substr(0, 0) == "#") continue;
      found = $sscanf(line, "%s %f", name, value);
      if (found != 2) fail("garbled line in the parameter file");
      assign_parameter(name, value);
      count = count + 1;
    end
    $fclose(file);
    if (count != PARAMETERS) begin
      $display("model error: %0d parameters read, %0d expected", count, PARAMETERS);
      $fatal(1);
    end
    if (any_unset()) fail("a parameter is missing or given twice");
    for (count = 1; count < 8; count = count + 1)
      if (i_tail[count] <= i_tail[count - 1]) fail("tail currents do not rise with code[5:3]");
  end

  // ===========================================================================
  // Equations
  // ===========================================================================

  // The tail follows the reference current in proportion.
  function automatic real tail_current(input int code);
    return i_tail[code >> 3] * iref / IREF_NOM;
  endfunction

  // Pushing: the pair's capacitance and the loads' and bank's large-signal
  // excess follow the tail current and the amplitude. Within a setting they
  // run in a line from its first to its last code, the amplitude following
  // the bank's loss. Between settings they are interpolated in the tail
  // current, and held beyond the first and last, so the iref pin moves them.
  function automatic int lower_setting(input real current);
    int k;
    for (k = 1; k < 7; k = k + 1)
      if (current < i_tail[k]) return k - 1;
    return 6;
  endfunction

  function automatic real upper_share(input real current, input int k);
    real share;
    share = (current - i_tail[k]) / (i_tail[k + 1] - i_tail[k]);
    return (share < 0.0) ? 0.0 : (share > 1.0) ? 1.0 : share;
  endfunction

  function automatic real swing_capacitance(input int code);
    int  k;
    real place, share, lower, upper;
    place = (code % 8) / 7.0;
    k     = lower_setting(tail_current(code));
    share = upper_share(tail_current(code), k);
    lower = c_first[k] + (c_last[k] - c_first[k]) * place;
    upper = c_first[k + 1] + (c_last[k + 1] - c_first[k + 1]) * place;
    return lower + (upper - lower) * share;
  endfunction

  function automatic real bank_capacitance(input int code);
    real total;
    int  k;
    total = c_bank;
    for (k = 0; k < 6; k = k + 1)
      if (code[k]) total = total + c_bit[k];
    return total;
  endfunction

  // C = C_coil + C_bank(code) + C_load + C_swing(code, I_tail) + C_offset
  function automatic real tank_capacitance(input int code);
    return c_coil + bank_capacitance(code) + c_load + swing_capacitance(code) + c_offset;
  endfunction

  // f = 1 / (2 pi sqrt(L C))
  function automatic real frequency(input int code);
    return 1.0 / (2.0 * PI * $sqrt(l_coil * tank_capacitance(code)));
  endfunction

  // Current-limited amplitude, (2/pi) I_tail R_p, differential peak
  function automatic real amplitude(input int code);
    real f, g;
    int  k;
    f = frequency(code);
    g = g_coil * (F_REF / f) ** 2 + g_bank + g_load;
    for (k = 0; k < 6; k = k + 1)
      if (code[k]) g = g + g_bit[k];
    return 2.0 / PI * tail_current(code) / g;
  endfunction

  // ===========================================================================
  // Outputs
  // ===========================================================================

  int   code;
  real  released_at;
  real  half_period;
  real  edge_at;
  logic powered;
  int   edges;
  int   period_code;
  real  period_offset;
  real  period_iref;

  assign code    = {b5, b4, b3, b2, b1, b0};
  assign powered = (vdd - vss > 0.5) && (iref > 0.5 * IREF_NOM) && (pd === 1'b0);

  initial released_at = 0.0;
  always @(pd) if (pd === 1'b0) released_at = $realtime * 1e-15;

  // The LO pins idle high in power-down, where the buffer's loads pull both
  // to vdd, and div4 idles low.
  initial begin
    lo_p  = 1'b1;
    lo_n  = 1'b1;
    div4  = 1'b0;
    edges = 0;
    #1;
    forever begin
      if (!powered) begin
        lo_p  = 1'b1;
        lo_n  = 1'b1;
        div4  = 1'b0;
        edges = 0;
        @(pd or vdd or iref);
      end else if ($realtime * 1e-15 < released_at + t_wake) begin
        // One femtosecond more, so that a remainder below the time unit
        // cannot round to a zero delay and stall the loop.
        #((released_at + t_wake) * 1e15 - $realtime + 1.0);
      end else begin
        if (edges == 0) edge_at = $realtime;
        if (edges == 0 || code != period_code || c_offset != period_offset || iref != period_iref) begin
          period_code   = code;
          period_offset = c_offset;
          period_iref   = iref;
          half_period   = 0.5 / frequency(code);
        end
        lo_p  = (edges % 2 == 0);
        lo_n  = ~lo_p;
        if (edges % 4 == 0) div4 = ~div4;
        edges = edges + 1;

        // Each edge is placed on the running sum of exact half periods, so
        // the rounding of every delay to the time unit does not build up.
        edge_at = edge_at + half_period * 1e15;
        #(edge_at - $realtime);
      end
    end
  end

endmodule
