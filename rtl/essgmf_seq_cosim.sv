// Vector-port wrapper of essgmf_seq for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim connects vector bits MSB first, so the A-device pins read
// [clk en bias_ok] and [qfg_rst_n ready].
module essgmf_seq_cosim (
  input  logic [2:0] din,
  output logic [1:0] dout
);

  logic qfg_rst;

  essgmf_seq u_seq (
    .clk     (din[2]),
    .en      (din[1]),
    .bias_ok (din[0]),
    .qfg_rst (qfg_rst),
    .ready   (dout[0])
  );

  // qfg_rst leaves inverted and the bench's bridge inverts it back. d_cosim
  // holds every output at 0 in the starting operating point, before the model
  // has run, and 0 must read as the reset state there, with the QFG switches
  // closed as they are whenever en is low.
  assign dout[1] = ~qfg_rst;

endmodule
