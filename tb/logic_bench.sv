`timescale 1s / 1fs

module logic_bench;

  localparam real TimeStep    = 10e-9;
  localparam real Period      = 1.0 / 32768.0;
  localparam real Capacitance = 1e-9;
  localparam real Target      = 1.0;
  localparam real Window      = 40e-3;

  // drawn blocks at tt
  real unit_current  = 0.934e-6;
  real threshold     = 53.0e-3;
  real fire_delay    = 3.30e-6;
  real release_delay = 2.7e-6;
  real rearm_delay   = 19.9e-6;
  real resolve_time  = 0.1e-6;

  real  vin = 1.5, vref = 1.0, vout = 0.0, load = 0.0, current, supply_current;
  logic clk32k = 1'b0;
  logic reset_n;
  logic test_mode = 1'b0, test_clk = 1'b0, test_data = 1'b0;
  logic cmp_lo_pin, cmp_hi_pin;

  int failures = 0;
  int decisions = 0;

  dldo_model #(.TimeStep(TimeStep)) model (
    .vin(vin), .vref(vref), .vout(vout),
    .clk32k(clk32k), .reset_n(reset_n),
    .test_mode(test_mode), .test_clk(test_clk), .test_data(test_data),
    .cmp_lo_pin(cmp_lo_pin), .cmp_hi_pin(cmp_hi_pin), .current(current),
    .supply_current(supply_current),
    .unit_current(unit_current), .threshold_low(threshold), .threshold_high(threshold),
    .fire_delay(fire_delay), .release_delay(release_delay), .latch_offset(0.0),
    .resolve_time(resolve_time), .rearm_delay(rearm_delay), .reference_start(0.0),
    .quiescent_current(0.0), .sink_current(0.0), .settling_share(0.0), .settling_time(0.0)
  );

  // external capacitor, with a load that fades below 0.2 V
  always #(TimeStep) begin
    vout = vout + (current - load * ((vout > 0.2) ? 1.0 : vout / 0.2)) * TimeStep / Capacitance;
    if (vout < 0.0) vout = 0.0;
  end

  always #(Period / 2.0) clk32k = ~clk32k;

  always @(posedge model.ready) decisions++;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %.1f us (VOUT %.3f V, code %0d)", what, $realtime * 1e6, vout,
               model.code);
    end
  endtask

  // clock-period mean of VOUT
  task automatic period_mean(output real mean);
    real area = 0.0;
    repeat (100) begin
      #(Period / 100.0);
      area += vout;
    end
    mean = area / 100.0;
  endtask

  // whole clock periods until the mean is within the window for three periods in a row
  task automatic settle(input real limit, output bit settled);
    real start = $realtime, mean;
    int  periods_in = 0;
    while (periods_in < 3 && $realtime - start < limit) begin
      period_mean(mean);
      periods_in = (mean > Target - Window && mean < Target + Window) ? periods_in + 1 : 0;
    end
    settled = periods_in == 3;
  endtask

  task automatic power_up(input real start_voltage, input real start_load);
    reset_n = 1'b0;
    test_mode = 1'b0;
    #(10e-6);
    vout = start_voltage;
    load = start_load;
    #(30e-6);
    reset_n = 1'b1;
  endtask

  task automatic shift_code(input logic [6:0] value);
    for (int i = 6; i >= 0; i--) begin
      test_data = value[i];
      #(1e-6) test_clk = 1'b1;
      #(1e-6) test_clk = 1'b0;
    end
  endtask

  real lowest;
  bit  settled;
  int  decisions_before;

  // reset is asserted from the start, as from the power-on reset
  initial begin
    #(1e-9);
    // power-up into 10 uA
    power_up(0.0, 10e-6);
    settle(2e-3, settled);
    check(settled, "power-up into 10 uA settles within 2 ms");

    // reset release with the high comparator already high
    decisions_before = decisions;
    power_up(1.3, 1e-6);
    #(1e-6);
    check(model.above, "high comparator high at reset release");
    #(10e-6);
    check(decisions > decisions_before, "latch fires at reset release with a comparator high");
    settle(2e-3, settled);
    check(settled, "settles after a release with the high comparator high");

    // a load above the kick's reach
    power_up(0.0, 1e-6);
    settle(2e-3, settled);
    load = 70e-6;
    settle(1e-3, settled);
    check(settled, "1 to 70 uA recovers within 1 ms");
    check(model.code > 70, "code holds 70 uA");

    // a load beyond full scale holds the code at 127, and the base never wraps
    load = 130e-6;
    #(1e-3);
    check(model.code == 7'd127, "code 127 after 1 ms at 130 uA");
    load = 20e-6;
    settle(2e-3, settled);
    check(settled, "130 to 20 uA settles within 2 ms");

    // a step while the search is running
    load = 1e-6;
    settle(3e-3, settled);
    decisions_before = decisions;
    load = 20e-6;
    #(30e-6);
    check(decisions > decisions_before, "search running 30 us after the 20 uA step");
    load = 40e-6;
    settle(1e-3, settled);
    check(settled, "20 to 40 uA during the search recovers within 1 ms");

    // 30 ms at 1 nA, then 20 uA: the base rests at zero and never wraps
    power_up(0.0, 1e-9);
    lowest = 1e9;
    repeat (30) begin
      #(1e-3);
      if (vout < lowest) lowest = vout;
    end
    check(lowest > Target - Window, "VOUT stays above the window at 1 nA");
    check(model.control.base < 8'd8, "base near zero after 30 ms at 1 nA");
    load = 20e-6;
    lowest = vout;
    repeat (1000) begin
      #(1e-6);
      if (vout < lowest) lowest = vout;
    end
    check(lowest > Target - 200e-3, "1 nA to 20 uA undershoots by less than 200 mV");
    settle(1e-3, settled);
    check(settled, "1 nA to 20 uA settles within 2 ms");
    check(model.code > 15 && model.code < 30, "code holds 20 uA");

    // test-mode entry and exit in the middle of a search
    power_up(0.0, 1e-6);
    settle(2e-3, settled);
    load = 20e-6;
    #(8e-6);
    test_mode = 1'b1;
    shift_code(7'd64);
    #(1e-6);
    check(model.code == 7'd64, "test mode drives the shifted code");
    check(cmp_lo_pin == model.below && cmp_hi_pin == model.above, "comparators on the pins in test mode");
    #(20e-6);
    test_mode = 1'b0;
    #(1e-6);
    check(cmp_lo_pin == 1'b0 && cmp_hi_pin == 1'b0, "pins low after test-mode exit");
    settle(1e-3, settled);
    check(settled, "loop resumes within 1 ms after a test-mode exit mid-search");

    // each bit of the code, the full code and the carry from 63 to 64
    test_mode = 1'b1;
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      shift_code(7'd1 << bit_index);
      #(1e-6);
      check(model.code == (7'd1 << bit_index), $sformatf("code bit %0d shifts in alone", bit_index));
    end
    shift_code(7'd127);
    #(1e-6) check(model.code == 7'd127, "code 127 shifts in");
    shift_code(7'd63);
    #(1e-6) check(model.code == 7'd63, "code 63 shifts in");
    shift_code(7'd64);
    #(1e-6) check(model.code == 7'd64, "code 64 shifts in");
    shift_code(7'd0);
    #(1e-6) check(model.code == 7'd0, "code 0 shifts in");
    test_mode = 1'b0;
    settle(2e-3, settled);
    check(settled, "loop resumes from code 0 after test mode");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
