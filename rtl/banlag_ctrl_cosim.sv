// Packs the controller's ports into one input vector and two output vectors for ngspice's d_cosim.

// The vlnggen shim builds its bit masks with a 32-bit shift, so no vector may
// be wider than 31 bits. The Makefile checks the port order that vlnggen finds.
module banlag_ctrl_cosim (
  input  logic [23:0] din,
  output logic [16:0] dout_a,
  output logic [16:0] dout_b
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
    .gain_q   (dout_a[1:0]),
    .fine     (dout_a[6:2]),
    .sel      (dout_a[7]),
    .selb     (dout_a[8]),
    .arm      (dout_a[9]),
    .rrst     (dout_a[10]),
    .pre      (dout_a[13:11]),
    .start2   (dout_a[14]),
    .hold     (dout_a[15]),
    .cal_en   (dout_a[16]),
    .trim     (dout_b[6:0]),
    .trim_out (dout_b[13:7]),
    .cal_done (dout_b[14]),
    .cal_fail (dout_b[15]),
    .err      (dout_b[16])
  );

endmodule
