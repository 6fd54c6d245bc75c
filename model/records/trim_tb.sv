`timescale 1ns / 1ps

// The trim transfer of giebra_model over all 128 codes, half element on XN, as the output's
// offset at the source. One line a code on +results.
module trim_tb;

  localparam real CommonV = 0.4;
  localparam real GainStepV = 0.004;

  real vinp = CommonV;
  real vinn = CommonV;
  real voutp, voutn;
  logic [6:0] trim = 7'd64;
  logic half = 1'b0;
  logic strobe = 1'b0;
  logic cmp;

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

  task automatic settled(output real difference_v);
    difference_v = 0.0;
    #8000;
    for (int sample = 0; sample < 20; sample++) begin
      #100;
      difference_v += (voutp - voutn) / 20.0;
    end
  endtask

  string results_file;
  int results;
  real zero_v, stepped_v, gain, level_v;

  initial begin
    if (!$value$plusargs("results=%s", results_file)) $fatal(1, "trim_tb: no +results");
    results = $fopen(results_file, "w");
    if (results == 0) $fatal(1, "trim_tb: cannot write %s", results_file);
    #1;
    if (model.noise_on) $fatal(1, "trim_tb: the transfer is read with noise_on 0");

    settled(zero_v);
    vinp = CommonV + GainStepV / 2.0;
    vinn = CommonV - GainStepV / 2.0;
    settled(stepped_v);
    gain = (stepped_v - zero_v) / GainStepV;
    if (!(gain > 1.0 && gain < 100.0)) $fatal(1, "trim_tb: gain %g from the step", gain);
    vinp = CommonV;
    vinn = CommonV;
    $fdisplay(results, "# gain %.6f", gain);

    for (int code = 0; code < 128; code++) begin
      trim = 7'(code);
      settled(level_v);
      $fdisplay(results, "%0d %.6f", code, level_v / gain * 1.0e3);
    end
    $fclose(results);
    $display("trim_tb: 128 codes");
    $finish;
  end

endmodule
