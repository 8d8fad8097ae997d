`timescale 1ns / 1ps

// d_cosim maps each vector most significant bit first, in the order of the
// instance's node list
module flip_cal_cosim (
  input  logic [12:0] din,
  output logic [9:0]  dout
);

  initial $display("flip_cal_cosim: icarus started");

  // an analog level between the bridge's thresholds arrives as x; the
  // synchronisers of the silicon resolve it, here to 0
  logic [12:0] settled;

  always_comb
    for (int bit_index = 0; bit_index < 13; bit_index++)
      settled[bit_index] = din[bit_index] === 1'b1;

  flip_cal core (
    .clk      (settled[12]),
    .rst_n    (settled[11]),
    .flip_en  (settled[10]),
    .ad_on_n  (settled[9]),
    .pzp_low  (settled[8]),
    .sign     (settled[7]),
    .code_load(settled[6]),
    .code_in  (settled[5:0]),
    .flipx    (dout[9]),
    .flipn    (dout[8]),
    .flip     (dout[7]),
    .cmp_en   (dout[6]),
    .code     (dout[5:0])
  );

endmodule
