`timescale 1ns/1ps
module jolmix_ctrl_mixer (
  input  logic       clk,
  input  logic [7:0] code,
  input  logic [1:0] band,
  output logic       dc_sign);

  // dac lsb at the outputs (0.2 to 0.35 mV over the corners)
  real lsb_mv = 0.27;
  // comparator noise, rms: the outputs' noise at ss_cold, the worst corner, 23.2 nV/rtHz at
  // 10 MHz (noise bench: .noise runs of the transistors, lo phases averaged) over the noise
  // bandwidth pi/2 x 373 MHz (model bench's bw_mhz), 0.56 mV, rounded up
  real noise_mv = 0.6;
  // settling of the outputs and the baseband after a code or band change
  real settle_ns = 10.0;
  real period_ns = 15.152;
  real offset_mv [4];
  integer noise_seed = 1;

  real level_mv = 0.0;

  function automatic real dac_mv(input logic [7:0] value);
    return (value[7] ? -1.0 : 1.0) * value[6:0] * lsb_mv;
  endfunction

  // one fresh comparator decision a clock, away from the sampling edge
  always @(negedge clk) begin
    level_mv = level_mv + (offset_mv[band] + dac_mv(code) - level_mv) * (1.0 - $exp(-period_ns / settle_ns));
    dc_sign <= level_mv + noise_mv * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 > 0.0;
  end
endmodule
