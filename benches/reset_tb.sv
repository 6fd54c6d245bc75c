// Reset test of sar_cal: every input starts unknown, and we count the outputs seen unknown.

`timescale 1ns / 1ps

module reset_tb;

  localparam realtime Period = 1000.0;

  logic clk;
  logic rst_n;
  logic cmp;
  logic csen;
  logic done;
  logic strobe;
  logic half;
  logic [6:0] trim;
  logic csen_on;
  logic boost;

  logic clock_running = 1'b0;
  logic watching = 1'b0;
  logic [11:0] unknown = '0;
  int samples = 0;
  int strobes = 0;

  sar_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .csen(csen),
      .done(done),
      .strobe(strobe),
      .half(half),
      .trim(trim),
      .csen_on(csen_on),
      .boost(boost)
  );

  // Clock
  // It stays unknown until it is started, as a stopped clock can rest at either level.
  always begin
    wait (clock_running);
    clk = 1'b0;
    while (clock_running) begin
      #(Period / 2) clk = 1'b1;
      #(Period / 2) clk = 1'b0;
    end
  end

  // Comparator
  // The NOR latch holds whatever it last decided, so its output stays unknown until the first
  // strobe. Later decisions follow a fixed pattern.
  always @(posedge strobe) begin
    strobes++;
    cmp <= (strobes % 3) != 1;
  end

  // Output sampling
  task automatic sample;
    logic [11:0] outputs;
    outputs = {boost, csen_on, done, strobe, half, trim};
    samples++;
    for (int index = 0; index < 12; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
  endtask

  always @(boost or csen_on or done or strobe or half or trim) if (watching) sample();

  always @(clk) if (watching) #1 sample();

  always #(Period / 8) if (watching) sample();

  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    cmp = 1'bx;
    csen = 1'bx;

    // Reset with the clock stopped
    #(2 * Period);
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    #(10 * Period);

    // Reset with the clock running
    // CSEN is unknown until it is driven high before the release, which the boost then holds.
    clock_running = 1'b1;
    #(5 * Period);
    csen = 1'b1;
    #(5 * Period + 300);

    // Release, then past DONE
    // CSEN falls in the middle of the search and toggles after DONE.
    rst_n = 1'b1;
    #(20 * Period + 250);
    csen = 1'b0;
    #(25 * Period);
    csen = 1'b1;
    #(5 * Period);
    csen = 1'b0;
    #(10 * Period - 250);

    // Reset again with the clock stopped low
    rst_n = 1'b0;
    #(Period / 4);
    clock_running = 1'b0;
    #(5 * Period);
    csen = 1'bx;
    #(5 * Period);
    watching = 1'b0;

    for (int index = 0; index < 12; index++)
      if (unknown[index])
        $display("note: unknown output bit %0d of {boost, csen_on, done, strobe, half, trim}", index);
    $display("watched_outputs = %0d", $bits(unknown));
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));

    // A search that never ran after the release would leave no unknown output to see.
    if (strobes != 7) $fatal(1, "%0d strobes after the release, 7 expected", strobes);
    $finish;
  end

endmodule
