`timescale 1ps/1ps

// ngspice d_cosim takes one input and one output vector, first listed bit most significant
module mimza_cosim (
  input  logic [21:0] in,
  output logic [11:0] out
);

  mimza_logic logic_top (
    .clk_ref (in[21]),
    .clk_bit (in[20]),
    .en      (in[19]),
    .prbs_en (in[18]),
    .din     (in[17]),
    .target  (in[16:9]),
    .count   (in[8:1]),
    .half    (in[0]),
    .code    (out[11:6]),
    .ring_en (out[5]),
    .cnt_clr (out[4]),
    .tx_en   (out[3]),
    .data    (out[2]),
    .done    (out[1]),
    .cal_err (out[0])
  );

endmodule
