// Sequencer behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps

module sequencer_cosim (
  input  logic [23:0] din,   // {mode, slen, wlen, wstart, rst_n, clk}
  output logic [7:0]  dout   // {abut_idle, valid_b, valid_a, test_en, rst_b, rst_a, win_b, win_a}
);

  sequencer core (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .wstart    (din[9:2]),
    .wlen      (din[13:10]),
    .slen      (din[21:14]),
    .mode      (din[23:22]),
    .win_a     (dout[0]),
    .win_b     (dout[1]),
    .rst_a     (dout[2]),
    .rst_b     (dout[3]),
    .test_en   (dout[4]),
    .valid_a   (dout[5]),
    .valid_b   (dout[6]),
    .abut_idle (dout[7])
  );

endmodule
