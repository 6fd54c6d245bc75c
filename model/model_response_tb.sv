`timescale 1ns / 1ps

// Gain at 10 kHz and -3 dB corner of giebra_model, or of rc_lowpass when RC_KNOWN is defined.
// Each frequency has a period of a whole number of steps, so that the amplitude is read by
// correlation over whole cycles. The corner is the 3 dB droop from the 10 kHz gain, as in the
// transistor ac bench, bracketed by bisection on the period and interpolated in log frequency.
module model_response_tb;

  localparam real StepNs = 10.0;
  localparam real AmplitudeV = 0.02;
  localparam real CommonV = 0.4;
  localparam real SettleNs = 16000.0;
  localparam real WindowNs = 20000.0;
  localparam int GainPeriod = 10000;
  localparam int SlowPeriod = 2000;
  localparam int FastPeriod = 20;
  localparam real Pi = 3.14159265358979;

  real vinp = CommonV;
  real vinn = CommonV;
  real voutp, voutn;
  logic [6:0] trim = 7'd64;
  logic half = 1'b0;
  logic strobe = 1'b0;
  logic cmp;

`ifdef RC_KNOWN
  rc_lowpass dut (
`else
  giebra_model dut (
`endif
      .vinp(vinp),
      .vinn(vinn),
      .voutp(voutp),
      .voutn(voutn),
      .trim(trim),
      .half(half),
      .strobe(strobe),
      .cmp(cmp)
  );

  real phase = 0.0;

  // One step of the drive: read the output, then move the input. The tb runs half a step
  // after the model, so the two never race.
  task automatic advance(input int period, output real output_v);
    #(StepNs);
    output_v = voutp - voutn;
    phase += 2.0 * Pi / period;
    if (phase > 2.0 * Pi) phase -= 2.0 * Pi;
    vinp = CommonV + AmplitudeV / 2.0 * $sin(phase);
    vinn = CommonV - AmplitudeV / 2.0 * $sin(phase);
  endtask

  // Output amplitude over input amplitude at a period of `period` steps
  task automatic gain_at(input int period, output real gain);
    real output_v, in_phase, quadrature, drive_phase;
    int cycles, samples;
    cycles = $rtoi($ceil(WindowNs / (period * StepNs)));
    samples = cycles * period;
    for (int count = 0; count < $rtoi(SettleNs / StepNs); count++) advance(period, output_v);
    in_phase = 0.0;
    quadrature = 0.0;
    for (int count = 0; count < samples; count++) begin
      drive_phase = phase;
      advance(period, output_v);
      in_phase += output_v * $sin(drive_phase);
      quadrature += output_v * $cos(drive_phase);
    end
    gain = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / samples / AmplitudeV;
  endtask

  function automatic real hertz(input int period);
    return 1.0e9 / (period * StepNs);
  endfunction


  real gain_10k, gain, droop_slow, droop_fast, droop, f3db_hz;
  int slow, fast, middle;

  // Sweep for the datasheet's plot: +sweep prints the gain at 10 kHz to 5 MHz, four points an octave
  task automatic sweep();
    real period_steps;
    period_steps = GainPeriod;
    while (period_steps >= FastPeriod) begin
      gain_at($rtoi(period_steps + 0.5), gain);
      $display("sweep %.6g %.6f", hertz($rtoi(period_steps + 0.5)), 20.0 * $log10(gain));
      period_steps = period_steps / (2.0 ** 0.25);
    end
  endtask

  initial begin
    #(StepNs / 2.0);
    if ($test$plusargs("sweep")) begin
      sweep();
      $finish;
    end
    gain_at(GainPeriod, gain_10k);
    if (!(gain_10k > 0.0) || gain_10k - gain_10k != 0.0) $fatal(1, "model_response_tb: no gain at 10 kHz");

    slow = SlowPeriod;
    fast = FastPeriod;
    gain_at(slow, gain);
    droop_slow = 20.0 * $log10(gain / gain_10k);
    gain_at(fast, gain);
    droop_fast = 20.0 * $log10(gain / gain_10k);
    if (!(droop_slow > -3.0 && droop_fast <= -3.0))
      $fatal(1, "model_response_tb: the corner lies outside %g to %g kHz (droop %g and %g dB)",
             hertz(slow) / 1.0e3, hertz(fast) / 1.0e3, droop_slow, droop_fast);

    while (slow - fast > 1) begin
      middle = $rtoi($sqrt(real'(slow) * fast) + 0.5);
      if (middle >= slow) middle = slow - 1;
      if (middle <= fast) middle = fast + 1;
      gain_at(middle, gain);
      droop = 20.0 * $log10(gain / gain_10k);
      if (droop > -3.0) begin
        slow = middle;
        droop_slow = droop;
      end else begin
        fast = middle;
        droop_fast = droop;
      end
    end

    f3db_hz = hertz(slow) * (hertz(fast) / hertz(slow)) ** ((-3.0 - droop_slow) / (droop_fast - droop_slow));
    $display("gain_db = %.6f", 20.0 * $log10(gain_10k));
    $display("f3db_khz = %.6f", f3db_hz / 1.0e3);
    $finish;
  end

endmodule
