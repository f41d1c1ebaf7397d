// Packs the controller's ports into one input and one output vector for ngspice's d_cosim.
module banlag_ctrl_cosim (
  input  logic [23:0] din,
  output logic [33:0] dout
);

  banlag_ctrl controller (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .code     (din[11:2]),
    .load     (din[12]),
    .gain     (din[14:13]),
    .trim_in  (din[21:15]),
    .trim_use (din[22]),
    .dec      (din[23]),
    .trim     (dout[6:0]),
    .trim_out (dout[13:7]),
    .cal_done (dout[14]),
    .cal_fail (dout[15]),
    .err      (dout[16]),
    .gain_q   (dout[18:17]),
    .fine     (dout[23:19]),
    .sel      (dout[24]),
    .selb     (dout[25]),
    .arm      (dout[26]),
    .rrst     (dout[27]),
    .pre      (dout[30:28]),
    .start2   (dout[31]),
    .hold     (dout[32]),
    .cal_en   (dout[33])
  );

endmodule
