`timescale 1ns/1ps

module mimza_logic (
  input  logic       clk_ref,
  input  logic       clk_bit,
  input  logic       en,
  input  logic [7:0] target,
  input  logic       prbs_en,
  input  logic       din,
  input  logic [7:0] count,
  input  logic       half,
  output logic [5:0] code,
  output logic       ring_en,
  output logic       cnt_clr,
  output logic       tx_en,
  output logic       data,
  output logic       done,
  output logic       cal_err
);

  logic armed;
  logic prbs_bit;

  mimza_cal cal (
    .clk_ref, .en, .target, .count, .half, .code, .ring_en, .cnt_clr, .done, .cal_err
  );

  mimza_txen txen (.clk_bit, .en, .done, .armed, .tx_en);

  mimza_prbs prbs (.clk_bit, .en, .run(armed), .bit_out(prbs_bit));

  // data is launched on the edge that raises tx_en, so the first pulse carries the first bit
  always_ff @(posedge clk_bit or negedge en)
    if (!en) data <= 1'b0;
    else data <= armed && (prbs_en ? prbs_bit : din);

endmodule
