module dldo_ctrl (
  input  logic       clk32k,
  input  logic       reset_n,
  input  logic       test_mode,
  input  logic       test_clk,
  input  logic       test_data,
  input  logic       cmp_lo,
  input  logic       cmp_hi,
  input  logic       decision,
  input  logic       ready,
  input  logic       delay_out,
  output logic [6:0] code,
  output logic       clk_sa,
  output logic       delay_in,
  output logic       cmp_lo_pin,
  output logic       cmp_hi_pin
);

  localparam logic [7:0] BaseMax    = 8'd254;
  localparam logic [2:0] ScaleFirst = 3'd5;
  localparam logic [2:0] ScaleLate  = 3'd3;
  localparam logic [2:0] ScaleMax   = 3'd6;
  localparam logic [4:0] HandOver   = 5'd3;
  localparam logic [4:0] FastRun    = 5'd16;
  localparam int         Kick       = 32;

  logic [7:0] base;
  logic [2:0] fraction;
  logic       dither;
  logic [2:0] scale;
  logic       searched;
  logic       side_low;
  logic       narrowing;
  logic       held;
  logic [4:0] quiet;
  logic [6:0] test_code;

  logic       recent_set, recent_clear, recent;
  logic       tick_request, low_request, high_request, rearm_request, fresh;
  logic       comparator_any, request_clear;

  assign comparator_any = cmp_lo | cmp_hi;
  assign recent         = recent_set ^ recent_clear;
  assign request_clear  = ready | ~reset_n;
  assign delay_in       = recent;

  // latch firing requests, each cleared once the latch is ready
  always_ff @(posedge clk32k or posedge request_clear)
    if (request_clear) tick_request <= 1'b0;
    else               tick_request <= ~comparator_any;

  // One request per comparator, so that no flip-flop samples data derived from its own clock edge.
  // A re-entry on the side of the last step within the re-arm delay waits for the delay.
  always_ff @(posedge cmp_lo or posedge request_clear)
    if (request_clear) low_request <= 1'b0;
    else               low_request <= ~(recent & side_low);

  always_ff @(posedge cmp_hi or posedge request_clear)
    if (request_clear) high_request <= 1'b0;
    else               high_request <= ~(recent & ~side_low);

  // Re-fire after the delay has reset, so that its next rising edge is clean. A comparator held at
  // the end of the base's range asks for nothing a step could give: at no load the array cannot
  // sink, the high comparator stays high, and the latch then rests instead of firing every re-arm.
  logic at_end;
  assign at_end = (cmp_hi & ~cmp_lo & (base == 8'd0)) | (cmp_lo & ~cmp_hi & (base >= BaseMax));

  always_ff @(negedge delay_out or posedge request_clear)
    if (request_clear) rearm_request <= 1'b0;
    else               rearm_request <= comparator_any & ~at_end;

  // A rest at full scale ends that search, whose step may have shrunk on the way up, so that a
  // fall in load from beyond full scale starts a fresh search with a whole step. Set as the re-fire
  // is withheld and cleared by the next event, as two toggles. Set on delay_out and read by the
  // registers on ready, it can only change while no event is pending.
  logic rest_set, rest_clear, rested;
  assign rested = rest_set ^ rest_clear;

  always_ff @(negedge delay_out or negedge reset_n)
    if (!reset_n)             rest_set <= 1'b0;
    else if (cmp_lo & at_end) rest_set <= ~rest_clear;

  always_ff @(posedge ready or negedge reset_n)
    if (!reset_n)            rest_clear <= 1'b0;
    else if (comparator_any) rest_clear <= rest_set;

  // reset release and test-mode exit fire the latch once
  logic fresh_set;
  assign fresh_set = ~reset_n | test_mode;

  always_ff @(posedge ready or posedge fresh_set)
    if (fresh_set) fresh <= 1'b1;
    else           fresh <= 1'b0;

  assign clk_sa = reset_n & ~test_mode &
                  (tick_request | low_request | high_request | rearm_request | fresh);

  // recent step, set on ready and cleared by the delay, as two toggles
  logic event_step;
  assign event_step = comparator_any;

  always_ff @(posedge ready or negedge reset_n)
    if (!reset_n)        recent_set <= 1'b0;
    else if (event_step) recent_set <= ~recent_clear;

  always_ff @(posedge delay_out or negedge reset_n)
    if (!reset_n) recent_clear <= 1'b0;
    else          recent_clear <= recent_set;

  // comparator high ever since the last step
  always_ff @(posedge ready or negedge comparator_any)
    if (!comparator_any) held <= 1'b0;
    else                 held <= 1'b1;

  // search step of 2^scale half units
  logic [7:0] base_start;
  logic [2:0] scale_next;
  logic       search_start, late_start, reverse, halve;

  assign base_start   = fresh ? {test_code, 1'b0} : base;
  assign search_start = ~searched | rested | (quiet >= HandOver);
  assign late_start   = searched & ~rested & (quiet < FastRun);
  assign reverse      = cmp_lo != side_low;
  assign halve        = cmp_hi & ((search_start & ~late_start & ~rested) | (held & ~narrowing & ~search_start));

  always_comb begin
    if (search_start)
      scale_next = late_start ? ScaleLate : ScaleFirst;
    else if (reverse)
      scale_next = (scale != 3'd0) ? scale - 3'd1 : 3'd0;
    else if (held && !narrowing && scale != ScaleMax)
      scale_next = scale + 3'd1;
    else
      scale_next = scale;
  end

  // search and integrator share one saturating adder on the base and its fraction
  logic        raise;
  logic [10:0] level, delta;
  logic [11:0] level_next;
  logic [10:0] level_limited;

  assign level      = {base_start, fresh ? 3'd0 : fraction};
  assign raise      = event_step ? cmp_lo : decision;
  assign delta      = event_step        ? 11'd8 << scale_next :
                      (quiet < FastRun) ? 11'd4 : 11'd1;
  assign level_next = raise ? {1'b0, level} + {1'b0, delta} : {1'b0, level} - {1'b0, delta};

  always_comb begin
    if (event_step && halve)                      level_limited = {1'b0, level[10:1]};
    else if (!raise && level_next[11])            level_limited = 11'd0;
    else if (raise && (level_next[11] || level_next[10:3] > BaseMax))
                                                  level_limited = {BaseMax, 3'b111};
    else                                          level_limited = level_next[10:0];
  end

  always_ff @(posedge ready or negedge reset_n)
    if (!reset_n) begin
      base      <= 8'd0;
      fraction  <= 3'd0;
      dither    <= 1'b0;
      scale     <= 3'd0;
      searched  <= 1'b0;
      side_low  <= 1'b0;
      narrowing <= 1'b0;
      quiet     <= 5'd0;
    end else begin
      {base, fraction} <= level_limited;
      if (event_step) begin
        scale     <= scale_next;
        searched  <= 1'b1;
        side_low  <= cmp_lo;
        narrowing <= ~search_start & (narrowing | reverse);
        quiet     <= 5'd0;
      end else begin
        dither <= decision;
        if (quiet != 5'd31) quiet <= quiet + 5'd1;
      end
    end

  // test access
  always_ff @(posedge test_clk or negedge reset_n)
    if (!reset_n)       test_code <= 7'd0;
    else if (test_mode) test_code <= {test_code[5:0], test_data};

  assign cmp_lo_pin = test_mode & cmp_lo;
  assign cmp_hi_pin = test_mode & cmp_hi;

  // array code: the base in half units with its odd half in the clock's high phase, plus one unit of dither
  logic [7:0] code_mean;
  logic [8:0] code_kicked;

  assign code_mean = 8'(({1'b0, base_start} + {8'd0, clk32k}) >> 1) + {7'd0, dither & ~fresh};

  always_comb begin
    if (cmp_lo)      code_kicked = {1'b0, code_mean} + 9'(Kick);
    else if (cmp_hi) code_kicked = (code_mean > 8'(Kick)) ? {1'b0, code_mean} - 9'(Kick) : 9'd0;
    else             code_kicked = {1'b0, code_mean};
  end

  // the array stays off while reset is asserted, kick included
  assign code = !reset_n  ? 7'd0 :
                test_mode ? test_code :
                (code_kicked > 9'd127) ? 7'd127 : code_kicked[6:0];

endmodule
