// Vector ports for d_cosim, which would otherwise see the scalar ports in Verilator's order.

module sar_cal_cosim (
    input  logic [ 3:0] din,   // {csen, cmp, rst_n, clk}
    output logic [11:0] dout   // {boost, csen_on, done, strobe, half, trim[6:0]}
);

  sar_cal core (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .cmp    (din[2]),
      .csen   (din[3]),
      .done   (dout[9]),
      .strobe (dout[8]),
      .half   (dout[7]),
      .trim   (dout[6:0]),
      .csen_on(dout[10]),
      .boost  (dout[11])
  );

endmodule
