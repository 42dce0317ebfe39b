// Wrapper of cal_sar for ngspice d_cosim with one input and one output vector.

module cal_sar_cosim (
    input  logic [2:0] in_vec,  // clk, en, decision
    output logic [7:0] out_vec  // code[5:0], en_cmp, done
);

  cal_sar sar (
      .clk     (in_vec[2]),
      .en      (in_vec[1]),
      .decision(in_vec[0]),
      .code    (out_vec[7:2]),
      .en_cmp  (out_vec[1]),
      .done    (out_vec[0])
  );

endmodule
