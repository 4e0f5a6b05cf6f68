// taifilt trim search, self-checking testbench
`timescale 1ns / 1ps

module taifilt_cal_tb;

  localparam real CLOCK_PERIOD  = 1.0e9 / 32768.0;
  localparam real CHARGE_TIME   = 32.0 * CLOCK_PERIOD;
  localparam real TARGET_EXPONENT = 0.9204;
  localparam real HALF_LSB_RATIO  = 1.0122;
  localparam real DISCHARGE_TAU = 1000.0;
  localparam int  DONE_LIMIT    = 180;
  localparam int  CYCLE_LIMIT   = 224;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       compare;
  logic [4:0] trim;
  logic       charge, discharge, strobe, threshold_enable, preset, done;

  taifilt_cal dut (.*);

  // Clock with an enable
  bit clock_running = 1'b1;
  always begin
    #(CLOCK_PERIOD / 2.0);
    if (clock_running) clk = ~clk;
  end

  // Replica and comparator
  // The ramp state is advanced once a cycle from the switch levels of the
  // cycle that just ended, which the search holds constant between edges.
  real ideal_code = 10.0;
  real ramp = 0.0;
  real threshold;
  int  stuck = 0;
  logic latch = 1'b0;

  function automatic real capacitance(input real code);
    return 0.7 + 0.7 * code / 31.0;
  endfunction

  function automatic real time_constant(input logic [4:0] code);
    return CHARGE_TIME / TARGET_EXPONENT * capacitance(code) / capacitance(ideal_code);
  endfunction

  always @(posedge clk) begin
    if (charge) ramp = 1.0 - (1.0 - ramp) * $exp(-CLOCK_PERIOD / time_constant(trim));
    else if (discharge) ramp = ramp * $exp(-CLOCK_PERIOD / DISCHARGE_TAU);
  end

  always @(posedge strobe) begin
    threshold = threshold_enable ? 1.0 - $exp(-TARGET_EXPONENT / HALF_LSB_RATIO) : 0.0;
    #200 latch = ramp > threshold;
  end

  assign compare = (stuck > 0) ? 1'b1 : (stuck < 0) ? 1'b0 : latch;

  // Sequence monitor
  int failures = 0;
  int cycles = 0;
  int done_cycle = -1;
  int discharge_run = 0, charge_run = 0;
  int bits_seen = 0;
  int sequence_errors = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles = 0;
      done_cycle = -1;
      discharge_run = 0;
      charge_run = 0;
      bits_seen = 0;
    end else begin
      cycles++;
      if (done && done_cycle < 0) done_cycle = cycles - 1;
      if ((charge + discharge + strobe) > 1) sequence_errors++;
      if (discharge) discharge_run++;
      if (charge) begin
        if (discharge_run != 2 && charge_run == 0) sequence_errors++;
        charge_run++;
      end
      if (strobe) begin
        if (charge_run != 32) sequence_errors++;
        bits_seen++;
        discharge_run = 0;
        charge_run = 0;
      end
    end
  end

  task automatic check(input bit ok, input string what);
    if (ok) $display("PASS %s", what);
    else begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic check_reset_state(input string what);
    check(preset && !done && !charge && !discharge && !strobe && !threshold_enable
          && trim == 5'd16, {what, ": reset state"});
  endtask

  // Release reset between edges and wait for done
  task automatic run_search(output int found, output int taken);
    int guard;
    rst_n = 1'b0;
    ramp = 0.0;
    #(3.3 * CLOCK_PERIOD);
    rst_n = 1'b1;
    sequence_errors = 0;
    guard = 0;
    while (!done && guard < 400) begin
      @(posedge clk);
      guard++;
    end
    #1;
    found = trim;
    taken = done ? done_cycle : -1;
  endtask

  // Hold for a while after done and look for any change
  task automatic check_idle(input string what);
    logic [10:0] outputs;
    logic [12:0] state;
    int changes;
    outputs = {done, preset, threshold_enable, strobe, discharge, charge, trim};
    state = {dut.release_sync, dut.busy, dut.bit_index, dut.step, 1'b0};
    changes = 0;
    repeat (60) begin
      @(negedge clk);
      if ({done, preset, threshold_enable, strobe, discharge, charge, trim} != outputs) changes++;
      if ({dut.release_sync, dut.busy, dut.bit_index, dut.step, 1'b0} != state) changes++;
    end
    check(changes == 0 && !charge && !discharge && !strobe && !threshold_enable,
          {what, ": idle after done"});
  endtask

  function automatic real between_steps(input int index);
    case (index)
      0: return 0.45;
      1: return 4.7;
      2: return 9.4;
      3: return 9.6;
      4: return 15.5;
      5: return 22.3;
      default: return 30.55;
    endcase
  endfunction

  task automatic search_case(input real code, input int expected, input int tolerance);
    int found, taken;
    string label;
    ideal_code = code;
    run_search(found, taken);
    label = $sformatf("true code %0.2f: found %0d (expected %0d), done at cycle %0d",
                      code, found, expected, taken);
    check(taken >= 0 && taken <= DONE_LIMIT && taken <= CYCLE_LIMIT
          && found >= expected - tolerance && found <= expected + tolerance
          && sequence_errors == 0 && bits_seen == 5, label);
  endtask

  real fraction;
  int found, taken, expected;

  initial begin
    #1 rst_n = 1'b0;
    #1 check_reset_state("power-up");

    // Integer codes, both end stops included
    $display("-- search over true codes 0 to 31");
    for (int code = 0; code <= 31; code++) search_case(code, code, 0);
    check_idle("code 31");

    // Codes between steps and beyond the range
    $display("-- fractional and out-of-range codes");
    for (int i = 0; i < 7; i++) begin
      fraction = between_steps(i);
      expected = $rtoi(fraction + 0.5);
      search_case(fraction, expected, 1);
    end
    search_case(-4.0, 0, 0);
    search_case(38.0, 31, 0);

    // Reset pulse mid-search
    $display("-- restart");
    ideal_code = 7.0;
    rst_n = 1'b0;
    #(2.5 * CLOCK_PERIOD);
    rst_n = 1'b1;
    repeat (93) @(posedge clk);
    #(0.3 * CLOCK_PERIOD);
    rst_n = 1'b0;
    #(0.2 * CLOCK_PERIOD);
    check_reset_state("pulse mid-search");
    ideal_code = 21.0;
    ramp = 0.7;
    #(0.1 * CLOCK_PERIOD);
    rst_n = 1'b1;
    sequence_errors = 0;
    while (!done) @(posedge clk);
    #1;
    check(trim == 5'd21 && done_cycle <= DONE_LIMIT && sequence_errors == 0,
          $sformatf("restart: found %0d (expected 21), done at cycle %0d", trim, done_cycle));

    // Comparator stuck at either level
    $display("-- stuck comparator");
    stuck = 1;
    run_search(found, taken);
    check(found == 31 && taken >= 0 && taken <= DONE_LIMIT,
          $sformatf("stuck high: found %0d, done at cycle %0d", found, taken));
    check_idle("stuck high");
    stuck = -1;
    run_search(found, taken);
    check(found == 0 && taken >= 0 && taken <= DONE_LIMIT,
          $sformatf("stuck low: found %0d, done at cycle %0d", found, taken));
    stuck = 0;

    // No clock after release
    $display("-- no clock");
    rst_n = 1'b0;
    #(2.0 * CLOCK_PERIOD);
    clock_running = 1'b0;
    #(1.0 * CLOCK_PERIOD);
    rst_n = 1'b1;
    #(400.0 * CLOCK_PERIOD);
    check(!done && trim == 5'd16 && !charge && !discharge && !strobe && !preset,
          "no clock: done low, reset code held");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
