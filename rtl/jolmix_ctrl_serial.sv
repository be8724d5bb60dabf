`timescale 1ns/1ps
module jolmix_ctrl_serial (
  input  logic       clk, reset_n,
  input  logic       sclk_synced, sen_synced, sdi_synced,
  input  logic       busy,
  input  logic [7:0] read_data,
  output logic [2:0] address,
  output logic       shift, commit,
  output logic       sdo);

  // frame: a read bit (1 reads), the address msb first, the data msb first
  logic       sclk_last, read, rise, spoiled;
  logic [3:0] count;

  assign rise   = sclk_synced && !sclk_last && sen_synced;
  assign shift  = rise && count >= 4'd4 && count < 4'd12 && !read && !busy;
  assign commit = count == 4'd12 && !read && !busy && !spoiled;
  assign sdo    = read && count >= 4'd4 && count < 4'd12 && read_data[3'(4'd11 - count)];

  // count: 0 to 11 bits in, 12 the write, 13 until sen falls
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                   count <= '0;
    else if (count == 4'd12)        count <= 4'd13;
    else if (!sen_synced)           count <= '0;
    else if (rise && count < 4'd12) count <= count + 4'd1;

  // a write frame that met a search is dropped: its data went to the search
  always_ff @(posedge clk) begin
    sclk_last <= sclk_synced;
    if (rise && count < 4'd4) {read, address} <= {address, sdi_synced};
    if (!sen_synced) spoiled <= 1'b0;
    else if (busy)   spoiled <= 1'b1;
  end
endmodule
