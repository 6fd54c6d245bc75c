// Self-checking bench of sar_cal against a latched behavioural comparator.

`timescale 1ns / 1ps

module sar_cal_tb;

  localparam realtime Period = 1000.0;
  localparam int LastEdge = 36;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n;
  logic cmp = 1'b0;
  logic csen = 1'b1;
  logic csen_on;
  logic boost;
  logic done;
  logic strobe;
  logic half;
  logic [6:0] trim;

  int target = 0;
  int edges = 0;
  int strobe_pulses = 0;
  int failures = 0;
  int checks = 0;
  int done_edge = 0;
  logic pulsing = 1'b0;
  logic pulse_level = 1'b0;
  realtime last_rise = 0.0;
  realtime last_fall = 0.0;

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

  // A stopped clock holds its level and restarts on the same grid.
  always #(Period / 2) if (clock_running) clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %t, target %0d, edge %0d: %s", $realtime, target, edges, what);
    end
  endtask

  // Comparator
  // It decides on the strobe's rising edge and holds the decision through its reset, like
  // the StrongARM with its NOR latch. The true threshold sits between target and target + 1.
  always @(posedge strobe) cmp <= (trim <= target);

  // Edge bookkeeping
  always @(posedge clk) begin
    last_rise = $realtime;
    if (rst_n) edges++;
  end

  always @(negedge clk) last_fall = $realtime;

  // Strobe timing
  always @(posedge strobe) begin
    strobe_pulses++;
    check(rst_n && !done, "strobe rises outside the search");
    check(clk == 1'b0 && last_fall == $realtime, "strobe rise is not on a falling clock edge");
    check(edges >= 11 && (edges - 11) % 4 == 0 && edges <= LastEdge - 1,
          $sformatf("strobe rises after rising edge %0d", edges));
  end

  always @(negedge strobe) begin
    if (rst_n) begin
      check(last_rise == $realtime, "strobe fall is not on a rising clock edge");
      check($realtime - last_fall == Period / 2, "strobe is not high for half a cycle");
      check(edges >= 12 && (edges - 12) % 4 == 0, $sformatf("strobe falls on edge %0d", edges));
    end
  end

  // Code changes only on the edges that start a step
  always @(trim) begin
    if (rst_n && $realtime > 0)
      check(edges >= 12 && (edges - 12) % 4 == 0 && edges <= LastEdge && last_rise == $realtime,
            $sformatf("trim changes to %b after edge %0d", trim, edges));
  end

  always @(posedge done) begin
    done_edge = edges;
    check(edges == LastEdge, $sformatf("DONE rises on edge %0d", edges));
    check(last_rise == $realtime, "DONE is not on a rising clock edge");
  end

  // Half element moves to XP on the edge where DONE rises, and only then
  always @(posedge half) begin
    check(rst_n && edges == LastEdge, $sformatf("HALF rises on edge %0d", edges));
    check(last_rise == $realtime, "HALF is not on a rising clock edge");
  end

  always @(negedge half) check(!rst_n, "HALF falls outside reset");

  // CSEN_ON only ever rises with DONE or with CSEN after DONE
  always @(posedge csen_on) check(rst_n && done === 1'b1 && csen === 1'b1, "CSEN_ON rises before DONE");

  // Boost
  // It falls with the reset, moves once on the first edge after the release, and from DONE on
  // equals CSEN.
  always @(boost) begin
    if (rst_n !== 1'b1) check(boost === 1'b0, $sformatf("boost changes to %b in reset", boost));
    else if (done !== 1'b1)
      check(edges == 1 && last_rise == $realtime && boost === pulse_level,
            $sformatf("boost changes to %b after edge %0d, before DONE", boost, edges));
    else check(boost === csen, $sformatf("boost changes to %b after DONE with CSEN %b", boost, csen));
  end

  // CSEN pulses to the level read at the release between every two rising edges and is away
  // from it on each of them, so that the boost moves if it follows CSEN or reads a later edge.
  always @(negedge clk)
    if (pulsing) begin
      #(Period / 8) csen = pulse_level;
      #(Period / 4) csen = ~pulse_level;
    end

  // One search from reset
  // level is CSEN at the first edge after the release, and end_level is CSEN as DONE rises.
  task automatic run_search(input int code, input realtime release_delay, input logic level,
                            input logic end_level);
    target = code;
    pulse_level = level;
    rst_n = 1'b0;
    #1;
    check(trim == 7'b1000000 && !strobe && !done && !half,
          "reset values not applied asynchronously");
    check(csen_on === 1'b0, "CSEN_ON not cleared by the reset");
    check(boost === 1'b0, "boost not cleared by the reset");
    csen = 1'b1;
    #1 check(boost === 1'b0, "boost follows CSEN in reset");
    csen = ~level;
    @(posedge clk);
    #(Period * 2 + release_delay);
    strobe_pulses = 0;
    done_edge = 0;
    edges = 0;
    rst_n = 1'b1;
    check(boost === 1'b0, "boost not low at the release");

    // CSEN takes the level only between the release and the first edge
    #((Period - release_delay) / 2) csen = level;
    @(posedge clk);
    #1;
    check(boost === level, $sformatf("boost %b after the first edge, CSEN was %b", boost, level));
    csen = ~level;
    pulsing = 1'b1;

    repeat (7) begin
      check(trim == 7'b1000000 && !done && !half, "code moved while settling");
      check(csen_on === 1'b0, "CSEN_ON high while settling");
      check(boost === level, "boost moved while settling");
      @(posedge clk);
      #1;
    end

    for (int step = 0; step < 7; step++) begin
      check(trim[6-step] == 1'b1, $sformatf("trial bit %0d not set", 6 - step));
      check((trim & ((7'd1 << (6 - step)) - 7'd1)) == '0, "bits below the trial bit not clear");
      check(!half, $sformatf("HALF high in step %0d", step));
      check(csen_on === 1'b0, $sformatf("CSEN_ON high in step %0d", step));
      check(boost === level, $sformatf("boost moved in step %0d", step));
      if (step < 6) begin
        repeat (4) @(posedge clk);
      end else begin
        repeat (2) @(posedge clk);
        pulsing = 1'b0;
        #(Period * 3 / 4) csen = end_level;
        @(posedge clk);
        #(Period / 2 - 1) check(boost === level, "boost moved before DONE");
        @(posedge clk);
      end
      #1;
    end

    check(done, "DONE not high after 36 edges");
    check(half, "HALF not high with DONE");
    check(csen_on === end_level, "CSEN_ON does not equal CSEN with DONE");
    check(boost === end_level, "boost does not equal CSEN with DONE");
    check(strobe_pulses == 7, $sformatf("%0d strobe pulses", strobe_pulses));
    check(int'(trim) == code, $sformatf("final code %0d, expected %0d", trim, code));

    // Hold after DONE while the comparator flips
    repeat (20) begin
      @(negedge clk);
      cmp = ~cmp;
      @(posedge clk);
      #1;
      check(int'(trim) == code && done && half && !strobe, "code, DONE or HALF moved after DONE");
      check(boost === end_level, "boost moved after DONE with CSEN held");
    end
    check(strobe_pulses == 7, "strobe after DONE");

    // CSEN after DONE, both ways with the clock running and then stopped
    #(Period / 4) csen = ~csen;
    #1 check(csen_on === csen && boost === csen, $sformatf("CSEN_ON or boost misses CSEN to %b", csen));
    @(negedge clk) #(Period / 8) csen = ~csen;
    #1 check(csen_on === csen && boost === csen, $sformatf("CSEN_ON or boost misses CSEN to %b", csen));
    @(negedge clk) clock_running = 1'b0;
    #(3 * Period) csen = ~csen;
    #1 check(csen_on === csen && boost === csen,
             $sformatf("CSEN_ON or boost misses CSEN to %b with the clock stopped", csen));
    #(2 * Period) csen = ~csen;
    #1 check(csen_on === csen && boost === csen,
             $sformatf("CSEN_ON or boost misses CSEN to %b with the clock stopped", csen));
    check(int'(trim) == code && done && half && !strobe, "outputs moved with the clock stopped");
    #(Period / 3) clock_running = 1'b1;
    $display("final_code_%0d = %0d", code, trim);
    $display("done_edge_%0d = %0d", code, done_edge);
  endtask

  // Reset in the middle of a search
  task automatic run_abort;
    target = 17;
    pulse_level = 1'b1;
    rst_n = 1'b0;
    #1 csen = 1'b1;
    @(posedge clk);
    #(Period * 2 + 100);
    edges = 0;
    rst_n = 1'b1;
    repeat (19) @(posedge clk);
    #(Period * 3 / 4);
    check(strobe, "strobe not high in the fourth cycle of step 2");
    check(boost === 1'b1, "boost not high in the search after a release with CSEN high");
    rst_n = 1'b0;
    #1;
    check(trim == 7'b1000000 && !strobe && !done && !half && boost === 1'b0,
          "asynchronous reset during a strobe");
  endtask

  int codes[12] = '{0, 1, 63, 64, 126, 127, 5, 42, 85, 100, 21, 106};

  // rst_n starts unknown so that its fall to 0 at time 0 is a reset edge
  initial begin
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    #1;
    check(trim == 7'b1000000 && !strobe && !done && !half && csen_on === 1'b0 && boost === 1'b0,
          "outputs during reset at start");

    // Every pair of the level at the release and the level as DONE rises, in turn
    foreach (codes[index])
      run_search(codes[index], 37.0 * index + 1.0, 1'(index % 2), 1'((index + index / 2) % 2));
    run_abort();
    run_search(64, 999.0, 1'b1, 1'b1);
    run_search(63, 1.0, 1'b0, 1'b0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sar_cal bench failed");
    $finish;
  end

endmodule
