`timescale 1ns/1ps

module mimza_txen (
  input  logic clk_bit,
  input  logic en,
  input  logic done,
  output logic armed,
  output logic tx_en
);

  // done comes from the reference clock domain: two flops before it is used.
  // en low clears both at once, so no pulse leaves before the clocks run.
  always_ff @(posedge clk_bit or negedge en) begin
    if (!en) begin
      armed <= 1'b0;
      tx_en <= 1'b0;
    end else begin
      armed <= done;
      tx_en <= armed;
    end
  end

endmodule
