// aucal_cal_cosim: aucal_cal as one vector each way for d_cosim (vlnggen reorders ports).

module aucal_cal_cosim (
  input  logic [3:0] din,
  output logic [21:0] dout
);

  aucal_cal u_cal (
    .clk    (din[3]),
    .rst_n  (din[2]),
    .cal_en (din[1]),
    .cmp    (din[0]),
    .trim   (dout[21:15]),
    .ts     (dout[14]),
    .tp     (dout[13:8]),
    .tn     (dout[7:2]),
    .cal    (dout[1]),
    .done   (dout[0])
  );

endmodule
