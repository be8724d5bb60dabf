`timescale 1ns/1ps
module jolmix_ctrl (
  input  logic       clk, rst_n,
  input  logic       sclk, sen, sdi,
  output logic       sdo,
  input  logic [1:0] band,
  input  logic       cal,
  input  logic       dc_sign,
  output logic [7:0] code,
  output logic       en,
  output logic       busy, done);

  // reset released without a synchroniser: while sen and cal are low, every flop with a reset
  // loads its reset value anyway

  // synchronisers; away: band differs from the band under search, which is band as cal
  // starts it (band steady then)
  logic       sclk_synced, sen_synced, sdi_synced, cal_synced, sign_synced, away_synced;
  logic [1:0] target;
  jolmix_ctrl_synchroniser #(.WIDTH(6)) inputs (
    .clk,
    .d({sclk, sen, sdi, cal, dc_sign, band != target}),
    .q({sclk_synced, sen_synced, sdi_synced, cal_synced, sign_synced, away_synced}));

  // serial port
  logic [2:0] address;
  logic [7:0] read_data;
  logic       shift, commit;
  jolmix_ctrl_serial port (
    .clk, .reset_n(rst_n), .sclk_synced, .sen_synced, .sdi_synced, .busy, .read_data,
    .address, .shift, .commit, .sdo);

  // search, which also holds the write data
  logic [7:0] write_data;
  logic [2:0] samples, settle;
  logic       open, hold;
  logic [3:0] code_gate;
  logic       control_gate;
  assign hold = commit || control_gate || |code_gate;

  jolmix_ctrl_search search (
    .clk, .reset_n(rst_n), .cal_synced, .sign_synced, .away_synced, .band, .samples, .settle,
    .shift, .sdi_synced, .hold, .write_data, .target, .open, .busy, .done);

  // latch gates, each straight from a flop
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {code_gate, control_gate} <= '0;
    else begin
      for (int k = 0; k < 4; k++)
        code_gate[k] <= open && target == 2'(k) || commit && address == 3'(k);
      control_gate <= commit && address == 3'd4;
    end

  // trim codes
  logic [3:0][7:0] trim;
  for (genvar k = 0; k < 4; k++) begin : codes
    logic gate;
    assign gate = code_gate[k];
    always_latch
      if (!rst_n)    trim[k] <= '0;
      else if (gate) trim[k] <= write_data;
  end

  // control: en, 2^(s+1) - 1 samples a decision, 2^w clocks of settling
  logic [6:0] control_data;
  assign control_data = {write_data[7:4], write_data[2:0]};
  always_latch
    if (!rst_n)            {en, samples, settle} <= {1'b1, 3'd7, 3'd3};
    else if (control_gate) {en, samples, settle} <= control_data;

  // band to code: no clock edge in the path
  logic [3:0] select;
  jolmix_ctrl_decode decode (.band, .select);
  jolmix_ctrl_hop hop (.select, .trim, .code);

  logic [7:0] selected_code;
  assign selected_code = trim[address[1:0]];
  always_comb
    case (address)
      3'd4:    read_data = {en, samples, 1'b0, settle};
      3'd5:    read_data = {6'b0, done, busy};
      3'd6,
      3'd7:    read_data = '0;
      default: read_data = selected_code;
    endcase
endmodule
