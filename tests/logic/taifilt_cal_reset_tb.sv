// taifilt trim search, reset test
`timescale 1ns / 1ps

module taifilt_cal_reset_tb;

  localparam real CLOCK_PERIOD = 1.0e9 / 32768.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       compare;
  logic [4:0] trim;
  logic       charge, discharge, strobe, threshold_enable, preset, done;

  taifilt_cal dut (.*);

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Comparator latch, unknown until its first strobe
  // The search must never sample compare before it has strobed once, so
  // an unknown here until then is part of the test.
  logic latch = 1'bx;
  int   strobes = 0;
  always @(posedge strobe) begin
    strobes++;
    #200 latch = strobes[0];
  end
  assign compare = latch;

  // Count unknown outputs on both clock edges and on every output change
  int unknowns = 0;
  int samples = 0;
  bit watching = 1'b0;
  wire [10:0] outputs = {done, preset, threshold_enable, strobe, discharge, charge, trim};

  task automatic sample(input string where);
    samples++;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("UNKNOWN %s at %0t ns: %b", where, $time / 1000, outputs);
    end
  endtask

  always @(clk) if (watching) sample("clock edge");
  always @(outputs) if (watching) #1 sample("output change");

  initial begin
    // Assert reset with the clock running
    #(0.4 * CLOCK_PERIOD) rst_n = 1'b0;
    #1 watching = 1'b1;
    $display("reset asserted, checking outputs");
    sample("reset");
    #(3.0 * CLOCK_PERIOD);

    // Release and run a whole search
    rst_n = 1'b1;
    $display("reset released, running the search");
    wait (done);
    $display("done after %0d strobes, code %0d", strobes, trim);
    repeat (20) @(posedge clk);

    // Reset again mid-search
    rst_n = 1'b0;
    #(1.5 * CLOCK_PERIOD) rst_n = 1'b1;
    repeat (60) @(posedge clk);
    rst_n = 1'b0;
    #(0.7 * CLOCK_PERIOD) rst_n = 1'b1;
    $display("reset pulsed mid-search, running again");
    wait (done);
    repeat (20) @(posedge clk);

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
