// Forswap controller behind one input and one output vector for d_cosim.
module forswap_ctrl_cosim (
  input  logic [63:0] in_vec,
  output logic [9:0]  out_vec
);

  forswap_ctrl core (
    .ck    (in_vec[0]),
    .en    (in_vec[1]),
    .ma    (in_vec[2]),
    .mb    (in_vec[3]),
    .da    (in_vec[18:4]),
    .ra    (in_vec[33:19]),
    .db    (in_vec[48:34]),
    .rb    (in_vec[63:49]),
    .start (out_vec[0]),
    .kill  (out_vec[1]),
    .sela  (out_vec[2]),
    .odd   (out_vec[3]),
    .code  (out_vec[7:4]),
    .valid (out_vec[8]),
    .flash (out_vec[9])
  );

endmodule
