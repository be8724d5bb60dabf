`timescale 1ns/1ps
// the control logic in a deck's loop: its clock, reset and serial writes, then cal
module cosim_ctrl #(
  // the logic's control register: 2^(samples + 1) - 1 samples a decision, 2^settle clocks of settling
  parameter logic [2:0] samples = 3'd0,
  parameter logic [2:0] settle = 3'd0,
  parameter logic [7:0] band0_code = 8'h00,
  parameter logic [7:0] band1_code = 8'h00,
  parameter bit search = 1'b1,
  parameter real setup_period = 0.05,
  parameter real clock_period = 15.152
) (
  input  logic dc_sign,
  input  logic [1:0] band,
  output logic [7:0] code,
  output logic busy, done, en
);
  logic clk = 1'b0, rst_n = 1'b0, sclk = 1'b0, sen = 1'b0, sdi = 1'b0, cal = 1'b0;
  logic sdo;
  real half = setup_period / 2;

  jolmix_ctrl ctrl (.clk, .rst_n, .sclk, .sen, .sdi, .sdo, .band, .cal, .dc_sign,
                    .code, .en, .busy, .done);

  always begin : clock
    #(half) clk = ~clk;
  end

  // one frame: read bit (0 writes), address, data, msb first; sclk at clk / 8
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    logic [11:0] frame = {1'b0, address, data};
    sen = 1'b1;
    for (int k = 11; k >= 0; k--) begin
      sdi = frame[k];
      repeat (4) @(posedge clk);
      sclk = 1'b1;
      repeat (4) @(posedge clk);
      sclk = 1'b0;
    end
    repeat (4) @(posedge clk);
    sen = 1'b0;
    repeat (8) @(posedge clk);
  endtask

  // frames and cal on a fast clock, rtl time only, so that the transient spends no lo periods on
  // them; the search runs at the real clock from its first phase
  initial begin
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    if (search) write_register(3'd4, {1'b1, samples, 1'b0, settle});
    if (band1_code != 8'h00) write_register(3'd1, band1_code);
    if (band0_code != 8'h00) write_register(3'd0, band0_code);
    if (search) begin
      cal = 1'b1;
      @(posedge busy);
    end
    // the pending fast edge is dropped, so the first phase of the search lasts a whole period
    disable clock;
    half = clock_period / 2;
    @(posedge clk);
    cal = 1'b0;
  end
endmodule
