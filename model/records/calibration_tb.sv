`timescale 1ns / 1ps

// Many calibrations of sar_cal around giebra_model, one a line of +cases (source offset and
// comparator offset, both in mV). Each line of +results gives the final code and the residual
// at the source, read with the model's noise switched off.
module calibration_tb;

  localparam real Period = 1000.0;
  localparam real GainStepV = 0.004;
  localparam real CommonV = 0.4;

  real vinp = CommonV;
  real vinn = CommonV;
  real voutp, voutn;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp, done, strobe, half;
  logic [6:0] trim;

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

  sar_cal calibration (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .csen(1'b0),
      .done(done),
      .strobe(strobe),
      .half(half),
      .trim(trim),
      .csen_on(),
      .boost()
  );

  always #(Period / 2) clk = ~clk;

  task automatic apply(input real offset_v);
    vinp = CommonV + offset_v / 2.0;
    vinn = CommonV - offset_v / 2.0;
  endtask

  // Mean output difference over 2 us, after 8 us of settling
  task automatic settled(output real difference_v);
    difference_v = 0.0;
    #8000;
    for (int sample = 0; sample < 20; sample++) begin
      #100;
      difference_v += (voutp - voutn) / 20.0;
    end
  endtask

  string cases_file, results_file;
  int cases, results, line_count, fields;
  real offset_mv, comparator_mv, nominal_offset_mv, gain, before_v, after_v, residual_v;
  bit noise_wanted;

  initial begin
    if (!$value$plusargs("cases=%s", cases_file)) $fatal(1, "calibration_tb: no +cases");
    if (!$value$plusargs("results=%s", results_file)) $fatal(1, "calibration_tb: no +results");
    cases = $fopen(cases_file, "r");
    if (cases == 0) $fatal(1, "calibration_tb: cannot read %s", cases_file);
    results = $fopen(results_file, "w");
    if (results == 0) $fatal(1, "calibration_tb: cannot write %s", results_file);
    #1;
    noise_wanted = model.noise_on;
    nominal_offset_mv = model.cmp_offset_mv;

    // gain from the source, at midscale and without noise
    model.noise_on = 1'b0;
    apply(0.0);
    settled(before_v);
    apply(GainStepV);
    settled(after_v);
    gain = (after_v - before_v) / GainStepV;
    if (!(gain > 1.0 && gain < 100.0)) $fatal(1, "calibration_tb: gain %g from the step", gain);
    $fdisplay(results, "# gain %.6f", gain);

    line_count = 0;
    while (!$feof(cases)) begin
      fields = $fscanf(cases, "%f %f\n", offset_mv, comparator_mv);
      if (fields != 2) $fatal(1, "calibration_tb: line %0d of %s is not two numbers", line_count + 1, cases_file);
      line_count++;

      // search with the noise on, from a reset of two cycles
      rst_n = 1'b0;
      apply(offset_mv * 1.0e-3);
      model.cmp_offset_mv = nominal_offset_mv + comparator_mv;
      model.noise_on = noise_wanted;
      #(2 * Period);
      @(negedge clk) rst_n = 1'b1;
      @(posedge done);

      // residual without noise, as the transistor benches read it
      model.noise_on = 1'b0;
      settled(residual_v);
      $fdisplay(results, "%.6f %.6f %0d %.6f", offset_mv, comparator_mv, trim, residual_v / gain * 1.0e3);
    end
    if (line_count == 0) $fatal(1, "calibration_tb: %s has no cases", cases_file);
    $fclose(results);
    $display("calibration_tb: %0d cases", line_count);
    $finish;
  end

endmodule
