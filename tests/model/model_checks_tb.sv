`timescale 1ns / 1ps

// Trim, half element and comparator of giebra_model, with the inputs at zero difference.
// Prints the settled output for a few codes and the comparator's decisions; the Python test
// compares them with the parameter file.
module model_checks_tb;

  real vinp = 0.4;
  real vinn = 0.4;
  real voutp, voutn;
  logic [6:0] trim = 7'd64;
  logic half = 1'b0;
  logic strobe = 1'b0;
  logic cmp;

  giebra_model dut (
      .vinp(vinp),
      .vinn(vinn),
      .voutp(voutp),
      .voutn(voutn),
      .trim(trim),
      .half(half),
      .strobe(strobe),
      .cmp(cmp)
  );

  task automatic settle_and_print(input string name);
    #20000;
    $display("%s = %.9f", name, (voutp - voutn) * 1.0e3);
  endtask

  initial begin
    #5;
    settle_and_print("out_064_mv");
    trim = 7'd0;
    settle_and_print("out_000_mv");
    trim = 7'd127;
    settle_and_print("out_127_mv");
    trim = 7'd64;
    half = 1'b1;
    settle_and_print("out_064_half_mv");
    half = 1'b0;

    // 2 mV at the input puts about +20 mV on the output, well above the offset
    vinp = 0.401;
    vinn = 0.399;
    #20000;
    strobe = 1'b1;
    #1;
    $display("cmp_positive = %0d", cmp);

    // the input swings the other way while the strobe is high, and again after its fall
    vinp = 0.399;
    vinn = 0.401;
    #20000;
    $display("cmp_held_high = %0d", cmp);
    strobe = 1'b0;
    #20000;
    $display("cmp_held_low = %0d", cmp);
    strobe = 1'b1;
    #1;
    $display("cmp_negative = %0d", cmp);
    $finish;
  end

endmodule
