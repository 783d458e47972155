// Forswap controller behind two input vectors and one output vector for d_cosim.
module forswap_ctrl_cosim (
  input  logic [1:0]  in_ctl,
  input  logic [63:0] in_bank,
  output logic [6:0]  out_vec
);

  forswap_ctrl core (
    .ck    (in_ctl[0]),
    .en    (in_ctl[1]),
    .pa    (in_bank[14:0]),
    .na    (in_bank[29:15]),
    .ma    (in_bank[30]),
    .rana  (in_bank[31]),
    .pb    (in_bank[46:32]),
    .nb    (in_bank[61:47]),
    .mb    (in_bank[62]),
    .ranb  (in_bank[63]),
    .odd   (out_vec[0]),
    .code  (out_vec[4:1]),
    .valid (out_vec[5]),
    .flash (out_vec[6])
  );

endmodule
