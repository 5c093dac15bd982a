// aucal_cal_cosim: aucal_cal as one input and one output vector for ngspice d_cosim.
// The ngspice vlnggen build reorders ports, so the channel sees a single vector each way.
// In `adut [n3 n2 n1 n0] [m8 ... m0] model` the first node of a vector is its MSB.
//   din  = {clk, rst_n, cal_en, cmp}      din[3] = clk ... din[0] = cmp
//   dout = {trim[6:0], cal, done}         dout[8] = trim[6] ... dout[2] = trim[0],
//                                         dout[1] = cal, dout[0] = done

module aucal_cal_cosim (
  input  logic [3:0] din,
  output logic [8:0] dout
);

  aucal_cal u_cal (
    .clk    (din[3]),
    .rst_n  (din[2]),
    .cal_en (din[1]),
    .cmp    (din[0]),
    .trim   (dout[8:2]),
    .cal    (dout[1]),
    .done   (dout[0])
  );

endmodule
