`timescale 1ns/1ps

module mimza_prbs (
  input  logic clk_bit,
  input  logic en,
  input  logic run,
  output logic bit_out
);

  logic [6:0] lfsr;

  assign bit_out = lfsr[6];

  // x^7 + x^6 + 1, seeded with all ones while stopped
  always_ff @(posedge clk_bit or negedge en) begin
    if (!en)
      lfsr <= 7'h7f;
    else if (!run || lfsr == 7'd0)
      lfsr <= 7'h7f;
    else
      lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
  end

endmodule
