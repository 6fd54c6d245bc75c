`timescale 1ns / 1ps

// A noise record of giebra_model with its inputs still and the code at midscale: the output
// difference averaged over each +sample_ns, for +samples samples, on +results. The average over
// the model's own steps keeps the noise above half the sample rate from folding into the record.
module noise_tb;

  localparam real CommonV = 0.4;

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

  string results_file;
  int results, samples, steps;
  real sample_ns, mean_v, sum_v;

  initial begin
    if (!$value$plusargs("results=%s", results_file)) $fatal(1, "noise_tb: no +results");
    if (!$value$plusargs("samples=%d", samples) || samples < 1024) $fatal(1, "noise_tb: +samples of 1024 or more");
    if (!$value$plusargs("sample_ns=%f", sample_ns) || !(sample_ns > 0.0)) $fatal(1, "noise_tb: no +sample_ns");
    results = $fopen(results_file, "w");
    if (results == 0) $fatal(1, "noise_tb: cannot write %s", results_file);
    #1;
    if (!model.noise_on) $fatal(1, "noise_tb: the record needs noise_on 1");

    steps = $rtoi(sample_ns / model.step_ns + 0.5);
    if (steps < 1 || steps * model.step_ns != sample_ns) $fatal(1, "noise_tb: +sample_ns is not a whole number of model steps");

    // settle to the offset of the midscale code, then record
    #20000;
    mean_v = voutp - voutn;
    $fdisplay(results, "# sample_ns %.3f", sample_ns);
    for (int sample = 0; sample < samples; sample++) begin
      sum_v = 0.0;
      repeat (steps) begin
        #(model.step_ns);
        sum_v += voutp - voutn;
      end
      $fdisplay(results, "%.9e", sum_v / steps - mean_v);
    end
    $fclose(results);
    $display("noise_tb: %0d samples", samples);
    $finish;
  end

endmodule
