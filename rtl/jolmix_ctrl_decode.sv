`timescale 1ns/1ps
// kept whole through synthesis, so that band drives these four gates and no more
(* keep_hierarchy *)
module jolmix_ctrl_decode (
  input  logic [1:0] band,
  output logic [3:0] select);

  assign select = 4'b0001 << band;
endmodule
