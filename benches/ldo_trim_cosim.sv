`timescale 1ns / 1ps

// d_cosim (ivlng) maps its nodes onto each vector from the msb down
module ldo_trim_cosim (
  input  wire [2:0] din,
  output wire [6:0] dout
);

  ldo_trim trim (
    .clk    (din[2]),
    .rst_n  (din[1]),
    .cmp    (din[0]),
    .t      (dout[6:2]),
    .cmp_en (dout[1]),
    .ready  (dout[0])
  );

endmodule
