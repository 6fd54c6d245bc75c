// Start-up offset calibration by successive approximation. After reset is released the code
// rests at midscale for 8 cycles while the channel settles, then bits 6 to 0 are decided in
// steps of four cycles, each by strobing the comparator in the second half of the step's last
// cycle and keeping the bit on a 1. DONE then rises, HALF moves the DAC's half element to the
// other side, and the code and strobe hold until the next reset. BOOST holds the level that
// CSEN had at the first edge after the release until DONE and then follows CSEN, while CSEN_ON
// passes CSEN only from DONE on, so the search trims at the first stage's final current and
// the channel-select mode cannot start during calibration.

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       csen,
    output logic       done,
    output logic       strobe,
    output logic       half,
    output logic [6:0] trim,
    output logic       csen_on,
    output logic       boost
);

  localparam int unsigned SettleCycles = 8;
  localparam int unsigned StepCycles = 4;
  localparam int unsigned LastEdge = SettleCycles + 7 * StepCycles;

  logic [5:0] count;
  logic       strobe_window;
  logic       strobe_late;
  logic       boost_held;
  logic       boost_copy;

  // Sequencer and code
  // Every flop except count[0] and boost_held loads its reset value on the first edge after
  // release, so a release close to that edge can only stretch the settle time by one cycle.
  // boost_held reads CSEN on that edge. If count[0] takes the edge and boost_held does not,
  // the boost stays low for the search and the trim is found with the boost off.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      trim <= 7'b1000000;
      done <= 1'b0;
      strobe_window <= 1'b0;
      boost_held <= 1'b0;
      boost_copy <= 1'b0;
    end else if (!done) begin
      count <= count + 6'd1;
      strobe_window <= 1'b0;
      if (count == '0) boost_held <= csen;
      boost_copy <= boost_held;
      for (int bit_index = 0; bit_index < 7; bit_index++) begin
        if (count == 6'(LastEdge - 1 - StepCycles * bit_index)) begin
          trim[bit_index] <= cmp;
          if (bit_index > 0) trim[bit_index-1] <= 1'b1;
        end
        if (count == 6'(LastEdge - 2 - StepCycles * bit_index)) strobe_window <= 1'b1;
      end
      if (count == 6'(LastEdge - 1)) done <= 1'b1;
    end
  end

  // Strobe
  // The strobe is the AND of a rising-edge flop and a falling-edge copy of it. Their inputs
  // never change on the same edge, so the gate cannot glitch and no clock enters the data path.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_late <= 1'b0;
    else strobe_late <= strobe_window;
  end

  assign strobe = strobe_window & strobe_late;

  // Half element
  assign half = done;

  // Channel select
  // done is a flop that holds until the next reset, so the gate cannot glitch and CSEN can
  // change at any time after DONE, with the clock stopped.
  assign csen_on = csen & done;

  // Boost
  // A plain select on done can glitch low as DONE rises with CSEN and boost_held both high,
  // because its two products hand over. The consensus term holds the output across the
  // hand-over. It takes boost_copy, which repeats boost_held one edge later, since synthesis
  // drops a consensus of boost_held itself as redundant.
  assign boost = csen_on | (boost_held & ~done) | (csen & boost_copy);

endmodule
