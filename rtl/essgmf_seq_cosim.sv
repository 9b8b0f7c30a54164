// Vector-port wrapper of essgmf_seq for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim connects vector bits MSB first, so the A-device pins read
// [clk en bias_ok] and [qfg_rst ready].
module essgmf_seq_cosim (
  input  logic [2:0] din,
  output logic [1:0] dout
);

  essgmf_seq u_seq (
    .clk     (din[2]),
    .en      (din[1]),
    .bias_ok (din[0]),
    .qfg_rst (dout[1]),
    .ready   (dout[0])
  );

endmodule
