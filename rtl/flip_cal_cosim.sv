`timescale 1ns / 1ps

// d_cosim maps each vector most significant bit first, in the order of the
// instance's node list
module flip_cal_cosim (
  input  logic [12:0] din,
  output logic [9:0]  dout
);

  initial $display("flip_cal_cosim: icarus started");

  flip_cal core (
    .clk      (din[12]),
    .rst_n    (din[11]),
    .flip_en  (din[10]),
    .ad_on_n  (din[9]),
    .pzp_low  (din[8]),
    .sign     (din[7]),
    .code_load(din[6]),
    .code_in  (din[5:0]),
    .flipx    (dout[9]),
    .flipn    (dout[8]),
    .flip     (dout[7]),
    .cmp_en   (dout[6]),
    .code     (dout[5:0])
  );

endmodule
