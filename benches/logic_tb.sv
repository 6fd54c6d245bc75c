// sar_cal around the real-number model, one search per case; benches/logic.py checks the trace.

`timescale 1ns / 1ps

module logic_tb;

  localparam realtime Period = 1000.0;
  localparam real InputCommonMode = 0.4;
  localparam realtime ResetHold = 20_000.0;
  localparam int EdgesAfterDone = 10;
  localparam int AverageSamples = 3000;
  localparam realtime AverageStep = 10.0;
  localparam realtime SettleAfterCsen = 10_000.0;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp;
  logic csen = 1'b1;
  logic done;
  logic strobe;
  logic half;
  logic [6:0] trim;
  logic csen_on;
  logic boost;
  real vinp = InputCommonMode;
  real vinn = InputCommonMode;
  real source_mv = 0.0;
  real boost_shift_mv;
  real voutp;
  real voutn;

  int trace = 0;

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

  giebra_model model (
      .vinp(vinp),
      .vinn(vinn),
      .voutp(voutp),
      .voutn(voutn),
      .trim(trim),
      .half(half),
      .strobe(strobe),
      .cmp(cmp)
  );

  always #(Period / 2) clk = ~clk;

  // Boost
  // The model has no boost, so we stand in for it with a source offset of boost_shift_mv
  // while the boost is high. A boost that moves in the search then moves its code.
  always @(source_mv or boost) begin
    vinp = InputCommonMode + (source_mv + (boost === 1'b1 ? boost_shift_mv : 0.0)) * 0.5e-3;
    vinn = InputCommonMode - (source_mv + (boost === 1'b1 ? boost_shift_mv : 0.0)) * 0.5e-3;
  end

  // Trace
  // Times are in ns. Every change of a logic signal is written, and the output difference
  // is written with each strobe edge. Changes at time zero come before the file is open and
  // are left out, so the first case starts from reset.
  always @(clk) if (trace) $fdisplay(trace, "clk %.3f %0d", $realtime, clk);
  always @(rst_n) if (trace) $fdisplay(trace, "reset %.3f %0d", $realtime, rst_n);
  always @(cmp) if (trace) $fdisplay(trace, "cmp %.3f %b", $realtime, cmp);
  always @(trim) if (trace) $fdisplay(trace, "trim %.3f %0d", $realtime, trim);
  always @(done) if (trace) $fdisplay(trace, "done %.3f %b", $realtime, done);
  always @(half) if (trace) $fdisplay(trace, "half %.3f %b", $realtime, half);
  always @(csen) if (trace) $fdisplay(trace, "csen %.3f %b", $realtime, csen);
  always @(csen_on) if (trace) $fdisplay(trace, "csen_on %.3f %b", $realtime, csen_on);
  always @(boost) if (trace) $fdisplay(trace, "boost %.3f %b", $realtime, boost);
  always @(strobe)
    if (trace) $fdisplay(trace, "strobe %.3f %b %.9e", $realtime, strobe, voutp - voutn);

  // One case
  // The reset is released at its own phase of the clock, away from both edges. CSEN takes the
  // case's level a cycle into the reset, toggles a quarter cycle after each rising edge that
  // the mask names, counted from the release, and toggles twice after DONE. Its level is
  // written with each case, since it may not change at the case's start.
  task automatic run_case(input int index, input real offset_mv, input int abort_edges,
                          input realtime release_phase, input logic level,
                          input logic [63:0] toggles);
    real sum;

    rst_n = 1'b0;
    source_mv = offset_mv;
    $fdisplay(trace, "case %.3f %0d %.6f %0d %b %0h", $realtime, index, offset_mv, abort_edges,
              level, toggles);
    $fdisplay(trace, "csen %.3f %b", $realtime, csen);
    #(Period) csen = level;
    #(ResetHold - Period);
    @(posedge clk);
    #(release_phase);
    rst_n = 1'b1;

    // Reset in the strobe of a step, then a new search
    if (abort_edges > 0) begin
      repeat (abort_edges) @(posedge clk);
      #(Period * 3 / 4);
      rst_n = 1'b0;
      #(5 * Period);
      @(posedge clk);
      #(release_phase);
      rst_n = 1'b1;
    end

    for (int edge_count = 1; edge_count <= 36 + EdgesAfterDone; edge_count++) begin
      @(posedge clk);
      if (toggles[edge_count]) #(Period / 4) csen = ~csen;
    end
    #(Period / 4) csen = ~csen;
    #(2 * Period) csen = ~csen;
    #(SettleAfterCsen);

    sum = 0.0;
    repeat (AverageSamples) begin
      #(AverageStep);
      sum += voutp - voutn;
    end
    $fdisplay(trace, "residual %.3f %.9e", $realtime, sum / AverageSamples);
    $fdisplay(trace, "end %.3f %0d", $realtime, index);
  endtask

  initial begin
    string cases_file;
    string trace_file;
    int cases;
    int fields;
    int index;
    real offset_mv;
    int abort_edges;
    real release_phase;
    int level;
    logic [63:0] toggles;

    if (!$value$plusargs("boost_shift_mv=%f", boost_shift_mv)) $fatal(1, "no +boost_shift_mv=MV");
    if (!$value$plusargs("cases=%s", cases_file)) $fatal(1, "no +cases=FILE");
    if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "no +trace=FILE");
    cases = $fopen(cases_file, "r");
    if (cases == 0) $fatal(1, "cannot read %s", cases_file);
    trace = $fopen(trace_file, "w");
    if (trace == 0) $fatal(1, "cannot write %s", trace_file);

    while (!$feof(cases)) begin
      fields = $fscanf(cases, "%d %f %d %f %d %h\n", index, offset_mv, abort_edges, release_phase,
                       level, toggles);
      if (fields == 6 && (level == 0 || level == 1))
        run_case(index, offset_mv, abort_edges, release_phase, 1'(level), toggles);
      else if (fields != -1) $fatal(1, "unreadable line in %s", cases_file);
    end

    $fflush(trace);
    $finish;
  end

endmodule
