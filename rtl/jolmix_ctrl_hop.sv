`timescale 1ns/1ps
// kept whole through synthesis and mapped for speed on its own: an and-or per code bit on the
// select lines (band to code within 2 ns)
(* keep_hierarchy *)
module jolmix_ctrl_hop (
  input  logic [3:0]       select,
  input  logic [3:0][7:0]  trim,
  output logic [7:0]       code);

  always_comb begin
    code = '0;
    for (int k = 0; k < 4; k++) code |= trim[k] & {8{select[k]}};
  end
endmodule
