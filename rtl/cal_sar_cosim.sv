// Wrapper of cal_sar for ngspice d_cosim with one input and one output vector.

module cal_sar_cosim (
    input  logic [3:0] in_vec,  // clk, en, decision, extend
    output logic [8:0] out_vec  // code[5:0], en_cmp, done, cancel_on
);

  cal_sar sar (
      .clk      (in_vec[3]),
      .en       (in_vec[2]),
      .decision (in_vec[1]),
      .extend   (in_vec[0]),
      .code     (out_vec[8:3]),
      .en_cmp   (out_vec[2]),
      .done     (out_vec[1]),
      .cancel_on(out_vec[0])
  );

endmodule
