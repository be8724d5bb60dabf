`timescale 1ns/1ps
module jolmix_ctrl_synchroniser #(parameter int WIDTH = 1) (
  input  logic             clk,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clk) {q, first} <= {first, d};
endmodule
