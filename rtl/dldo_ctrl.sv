module dldo_ctrl (
  input  logic       clk32k,
  input  logic       reset_n,
  input  logic       bias_ready,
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

  localparam logic [7:0] BaseMax      = 8'd254;
  localparam logic [2:0] ScaleFirst   = 3'd5;
  localparam logic [2:0] ScaleLate    = 3'd3;
  localparam logic [2:0] ScaleMax     = 3'd6;
  localparam logic [4:0] HandOver     = 5'd3;
  localparam logic [4:0] FastRun      = 5'd16;
  localparam logic [4:0] QuietMax     = 5'd31;
  localparam int         Kick         = 32;
  localparam int         SettleStages = 9;

  // The latch is fired through one path and answers with ready. Each fire is taken in four stages:
  //   request  levels from the comparators, CLK32K, the re-arm delay and the run state ask for a fire
  //   fire     clk_sa rises and the sample registers take the comparators and the other asynchronous
  //            inputs, so that nothing downstream reads them live
  //   resolve  the latch decides and raises ready
  //   commit   ready, delayed past the datapath, clocks the state; clk_sa then falls, and the next
  //            fire waits until the commit has fallen again
  // A fire makes a search step when it sampled a comparator, ends the re-arm delay when it sampled
  // the delay's end, and otherwise makes a clock decision.

  logic       commit;
  logic       run, bias_valid, fresh;

  // state, clocked by the commit
  logic [7:0] base;
  logic [2:0] fraction;
  logic       dither;
  logic [2:0] scale;
  logic       searched;
  logic       side_low;
  logic       narrowing;
  logic       held;
  logic [4:0] quiet;
  logic       recent;

  // samples, clocked by the fire
  logic       event_lo, event_hi, held_sample, rested_sample, timed_sample, tick_taken;

  logic [6:0] test_code;
  logic       cmp_any, restart, rest;
  logic       commit_search;
  logic [7:0] base_start;

  // a fresh start takes the code shifted in over the test pins
  assign base_start = fresh ? {test_code, 1'b0} : base;

  assign cmp_any = cmp_lo | cmp_hi;

  // run state
  dldo_set_latch bias (.set(bias_ready), .clear_n(reset_n), .q(bias_valid));

  assign run = bias_valid & ~test_mode;

  // request
  logic top, bottom, low_blocked, high_blocked, low_wanted, high_wanted, tick_wanted, timed_out;
  logic request, resting;

  assign top          = base_start >= BaseMax;
  assign bottom       = base_start == 8'd0;

  // A re-entry on the side of the last step waits for the re-arm delay, whose end fires the latch.
  // A comparator held since the last step at the end of the base's range asks for nothing a step
  // could give: at no load the array cannot sink, the high comparator stays high, and the latch
  // then rests instead of firing every re-arm.
  assign low_blocked  = (recent & side_low & ~delay_out) | (top & ~cmp_hi & held);
  assign high_blocked = (recent & ~side_low & ~delay_out) | (bottom & ~cmp_lo & held);
  assign low_wanted   = cmp_lo & ~low_blocked;
  assign high_wanted  = cmp_hi & ~high_blocked;
  assign timed_out    = delay_out & recent & ~restart;

  // One clock decision for each rising CLK32K edge, taken while neither comparator is high. The
  // edge toggles a flag that the fire samples, so the edge that asks for a fire never races it.
  logic tick_toggle;

  always_ff @(posedge clk32k or negedge reset_n)
    if (!reset_n) tick_toggle <= 1'b0;
    else          tick_toggle <= ~tick_toggle;

  assign tick_wanted = (tick_toggle ^ tick_taken) & ~cmp_any;

  // Comparators and ticks wait while the delay's output is high, so that its end is taken first.
  assign request = run & (fresh | timed_out | (~delay_out & (tick_wanted | low_wanted | high_wanted)));

  // fire
  dldo_set_latch firing (.set(request), .clear_n(reset_n & ~commit), .q(clk_sa));

  // A request that lands while the latch is busy stays up, and fires once the commit has fallen.
  always_ff @(posedge clk_sa or negedge reset_n)
    if (!reset_n) begin
      event_lo      <= 1'b0;
      event_hi      <= 1'b0;
      held_sample   <= 1'b0;
      rested_sample <= 1'b0;
      timed_sample  <= 1'b0;
    end else begin
      event_lo      <= low_wanted;
      event_hi      <= high_wanted;
      held_sample   <= held;
      rested_sample <= rest;
      timed_sample  <= timed_out;
    end

  // any fire but the delay's end takes the pending clock decision
  always_ff @(posedge clk_sa or negedge reset_n)
    if (!reset_n)        tick_taken <= 1'b0;
    else if (!delay_out) tick_taken <= tick_toggle;

  // A rest at full scale: the low comparator still high and withheld once the re-arm delay has
  // run out. Only the next event clears it.
  assign resting = cmp_lo & ~cmp_hi & top & held & ~recent;

  dldo_set_latch rest_flag (.set(resting), .clear_n(reset_n & ~commit_search), .q(rest));

  // Every step restarts the re-arm delay: its input falls for the commit, and until the delay's
  // output has fallen when the step came at the delay's end.
  logic restart_clear_n;
  assign restart_clear_n = reset_n & delay_out;

  always_ff @(posedge commit_search or negedge restart_clear_n)
    if (!restart_clear_n) restart <= 1'b0;
    else                  restart <= 1'b1;

  assign delay_in = recent & ~restart & ~commit_search;

  // resolve and commit
  dldo_settle_delay #(.Stages(SettleStages)) settle (.ready(ready), .commit(commit));

  // search step of 2^scale half units, as one hot bit
  logic [6:0] scale_hot, step_hot;
  logic [2:0] scale_next;
  logic       event_step, decision_step, search_start, late_start, reverse, doubling, halve;

  assign event_step    = event_lo | event_hi;
  assign decision_step = ~event_step & ~timed_sample;
  assign search_start = ~searched | rested_sample | (quiet >= HandOver);
  assign late_start   = searched & ~rested_sample & (quiet < FastRun);
  assign reverse      = event_lo != side_low;
  assign doubling     = held_sample & ~narrowing;
  assign halve        = event_hi & ((search_start & ~late_start & ~rested_sample) |
                                    (doubling & ~search_start));
  assign scale_hot    = 7'd1 << scale;

  always_comb begin
    if (search_start) begin
      scale_next = late_start ? ScaleLate : ScaleFirst;
      step_hot   = 7'd1 << (late_start ? ScaleLate : ScaleFirst);
    end else if (reverse) begin
      scale_next = (scale != 3'd0) ? scale - 3'd1 : 3'd0;
      step_hot   = (scale != 3'd0) ? scale_hot >> 1 : scale_hot;
    end else if (doubling && scale != ScaleMax) begin
      scale_next = scale + 3'd1;
      step_hot   = scale_hot << 1;
    end else begin
      scale_next = scale;
      step_hot   = scale_hot;
    end
  end

  // Adding or taking a power of two flips each bit above it up to the first zero (or one), so
  // every carry is a wide AND of base bits that settle long before the fire.
  function automatic logic [8:0] add_power(input logic [7:0] value, input logic [6:0] power, input logic up);
    logic [8:0] result;
    logic       carry;
    for (int bit_index = 0; bit_index <= 8; bit_index++) begin
      carry = 1'b0;
      for (int from = 0; from < bit_index && from < 7; from++) begin
        logic run;
        run = power[from];
        for (int k = from; k < bit_index; k++) run = run & (value[k] == up);
        carry = carry | run;
      end
      if (bit_index == 8)
        result[8] = carry;
      else
        result[bit_index] = value[bit_index] ^ carry ^ (bit_index < 7 ? power[bit_index] : 1'b0);
    end
    return result;
  endfunction

  // A search step moves the base by a power of two, or halves it with its fraction, and leaves the
  // fraction alone; a clock decision moves the fraction and carries into the base. Both saturate
  // at 0 and BaseMax, the base never wraps.
  logic [2:0] fraction_start, delta;
  logic [8:0] step_up, step_down, tick_up, tick_down;
  logic [3:0] fraction_up, fraction_down;
  logic [7:0] base_next;
  logic [2:0] fraction_next;

  assign fraction_start = fresh ? 3'd0 : fraction;
  assign delta          = (quiet < FastRun) ? 3'd4 : 3'd1;

  assign step_up        = add_power(base_start, step_hot, 1'b1);
  assign step_down      = add_power(base_start, step_hot, 1'b0);
  assign fraction_up    = {1'b0, fraction_start} + {1'b0, delta};
  assign fraction_down  = {1'b0, fraction_start} - {1'b0, delta};
  assign tick_up        = {1'b0, base_start} + {8'd0, fraction_up[3]};
  assign tick_down      = {1'b0, base_start} - {8'd0, fraction_down[3]};

  always_comb begin
    if (event_step && halve)
      {base_next, fraction_next} = {1'b0, base_start, fraction_start[2:1]};
    else if (event_step && event_lo)
      {base_next, fraction_next} = (step_up > {1'b0, BaseMax}) ? {BaseMax, 3'b111} : {step_up[7:0], fraction_start};
    else if (event_step)
      {base_next, fraction_next} = step_down[8] ? 11'd0 : {step_down[7:0], fraction_start};
    else if (!decision_step)
      {base_next, fraction_next} = {base_start, fraction_start};
    else if (decision)
      {base_next, fraction_next} = (tick_up > {1'b0, BaseMax}) ? {BaseMax, 3'b111} : {tick_up[7:0], fraction_up[2:0]};
    else
      {base_next, fraction_next} = tick_down[8] ? 11'd0 : {tick_down[7:0], fraction_down[2:0]};
  end

  // Only the fraction and the dither see every commit. The base is clocked when it moves, the
  // search state on events, the re-arm state on events and the delay's end, and the quiet-period
  // count until it saturates.
  logic commit_base, commit_quiet, commit_delay;

  // a clock decision moves the base only when the fraction carries or borrows
  logic fraction_carry;

  assign fraction_carry = decision ? fraction_up[3] : fraction_down[3];

  dldo_clock_gate base_gate   (.clock(commit), .enable(fresh | event_step | (decision_step & fraction_carry)),
                               .gated(commit_base));
  dldo_clock_gate search_gate (.clock(commit), .enable(event_step), .gated(commit_search));
  dldo_clock_gate quiet_gate  (.clock(commit), .enable(event_step | (decision_step & (quiet != QuietMax))),
                               .gated(commit_quiet));
  dldo_clock_gate delay_gate  (.clock(commit), .enable(event_step | timed_sample), .gated(commit_delay));

  always_ff @(posedge commit or negedge reset_n)
    if (!reset_n) begin
      fraction <= 3'd0;
      dither   <= 1'b0;
    end else begin
      fraction <= fraction_next;
      if (decision_step) dither <= decision;
    end

  always_ff @(posedge commit_base or negedge reset_n)
    if (!reset_n) base <= 8'd0;
    else          base <= base_next;

  // reset release, bias ready and test-mode exit fire the latch once
  always_ff @(posedge commit_base or negedge run)
    if (!run) fresh <= 1'b1;
    else      fresh <= 1'b0;

  always_ff @(posedge commit_search or negedge reset_n)
    if (!reset_n) begin
      scale      <= 3'd0;
      searched   <= 1'b0;
      side_low   <= 1'b0;
      narrowing  <= 1'b0;
    end else begin
      scale      <= scale_next;
      searched   <= 1'b1;
      side_low   <= event_lo;
      narrowing  <= ~search_start & (narrowing | reverse);
    end

  always_ff @(posedge commit_quiet or negedge reset_n)
    if (!reset_n)        quiet <= 5'd0;
    else if (event_step) quiet <= 5'd0;
    else                 quiet <= quiet + 5'd1;

  // comparator high ever since the last step
  always_ff @(posedge commit_search or negedge cmp_any)
    if (!cmp_any) held <= 1'b0;
    else          held <= 1'b1;

  // a step sets the recent flag, and the fire at the re-arm delay's end clears it
  always_ff @(posedge commit_delay or negedge reset_n)
    if (!reset_n) recent <= 1'b0;
    else          recent <= event_step;

  // test access
  always_ff @(posedge test_clk or negedge reset_n)
    if (!reset_n)       test_code <= 7'd0;
    else if (test_mode) test_code <= {test_code[5:0], test_data};

  assign cmp_lo_pin = test_mode & cmp_lo;
  assign cmp_hi_pin = test_mode & cmp_hi;

  // Array code: whole units of the base plus the dither, and the odd half unit during the clock's
  // high phase. Both sums move only at a commit, so CLK32K toggles a multiplexer and no adder.
  logic [7:0] units_low, units_high, code_mean;
  logic [8:0] code_kicked;

  assign units_low  = {1'b0, base_start[7:1]} + {7'd0, dither & ~fresh};
  assign units_high = units_low + {7'd0, base_start[0]};
  assign code_mean  = clk32k ? units_high : units_low;

  always_comb begin
    if (cmp_lo)      code_kicked = {1'b0, code_mean} + 9'(Kick);
    else if (cmp_hi) code_kicked = (code_mean > 8'(Kick)) ? {1'b0, code_mean} - 9'(Kick) : 9'd0;
    else             code_kicked = {1'b0, code_mean};
  end

  // the array stays off until the bias is valid and while reset is asserted, kick included
  assign code = !bias_valid ? 7'd0 :
                test_mode   ? test_code :
                (code_kicked > 9'd127) ? 7'd127 : code_kicked[6:0];

endmodule
