// aucal_cal_cosim: aucal_cal as one input and one output vector for ngspice d_cosim.
// The ngspice vlnggen build reorders ports, so the channel sees a single vector each way.
// In `adut [n3 n2 n1 n0] [m8 ... m0] model` the first node of a vector is its MSB.
//   din  = {clk, rst_n, cal_en, cmp}      din[3] = clk ... din[0] = cmp
//   dout = {trim[6:0], ts, tp[5:0], tn[5:0], cal, done}
//          dout[21:15] = trim, dout[14] = ts, dout[13:8] = tp, dout[7:2] = tn,
//          dout[1] = cal, dout[0] = done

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
