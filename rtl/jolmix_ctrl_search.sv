`timescale 1ns/1ps
module jolmix_ctrl_search (
  input  logic       clk, reset_n,
  input  logic       cal_synced, sign_synced, away_synced,
  input  logic [1:0] band,
  input  logic [2:0] samples, settle,
  input  logic       shift, sdi_synced, hold,
  output logic [7:0] write_data,
  output logic [1:0] target,
  output logic       open, busy, done);

  // phase while busy
  localparam logic [1:0] OPEN = 2'd0, CLOSE = 2'd1, WAIT = 2'd2, SAMPLE = 2'd3;

  logic [1:0] phase;
  logic [3:0] step;      // 0 the sign, 1 to 7 magnitude bits 6 to 0, 8 the last write
  logic       half;      // 0 at the trial code, 1 one lsb under it
  logic [6:0] count;     // down: settling clocks, then samples
  logic [7:0] votes;     // 2^s - 1 less the samples that agree: negative once they are a majority
  logic       cal_last;

  // 2^s samples at the trial code, 2^s - 1 one lsb under it, 2^w clocks of settling
  logic [6:0] samples_mask, settle_mask;
  always_comb
    for (int i = 0; i < 7; i++) begin
      samples_mask[i] = samples > 3'(i);
      settle_mask[i]  = settle > 3'(i);
    end

  // the bit under trial and the bits decided above it
  logic [6:0] trial_bit, above, below;
  always_comb
    for (int i = 0; i < 7; i++) begin
      trial_bit[i] = step == 4'(7 - i);
      above[i]     = step > 4'(7 - i);
      below[i]     = step != 4'd0 && step < 4'(7 - i);
    end

  logic [7:0] trial, under, decided;
  logic       agree, ended, last, keep, start, sampling, restart, split, decide;

  assign trial    = {write_data[7], write_data[6:0] & above | trial_bit};
  assign under    = {write_data[7], write_data[6:0] & above | below};
  assign decided  = step == 4'd0 ? {keep, 7'b1000000}
                  : {write_data[7], write_data[6:0] & above | (keep ? trial_bit : 7'b0) | trial_bit >> 1};
  assign agree    = sign_synced == (step == 4'd0 || write_data[7]);
  assign keep     = votes[7] || votes == 8'd0 && agree;
  assign ended    = count[6:1] == 6'd0 && !count[0];
  assign last     = count[6:1] == 6'd0 && count[0] == half;

  // a sample counts only while band stays on the band under search; else the trial restarts
  assign sampling = busy && phase == SAMPLE && !away_synced;
  assign restart  = busy && (phase == WAIT || phase == SAMPLE) && away_synced;
  assign split    = sampling && last && !half && samples != 3'd0;
  assign decide   = sampling && last && !split;

  // a cal edge waits while a serial write holds the write data
  assign start = cal_synced && !cal_last && !busy && !hold;
  assign open  = busy && phase == OPEN;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      busy     <= 1'b0;
      done     <= 1'b0;
      cal_last <= 1'b0;
    end else begin
      if (!hold || busy) cal_last <= cal_synced;
      if (start) begin
        busy <= 1'b1;
        done <= 1'b0;
      end else if (busy && phase == CLOSE && step == 4'd8) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end

  // phase: set when a search starts
  always_ff @(posedge clk)
    if (!busy) phase <= OPEN;
    else
      case (phase)
        OPEN:    phase <= CLOSE;
        CLOSE:   phase <= WAIT;
        WAIT:    if (away_synced) phase <= OPEN;
                 else if (ended) phase <= SAMPLE;
        default: if (away_synced || last) phase <= OPEN;
      endcase

  // counters: loaded or counted every clock, so plain flops
  always_ff @(posedge clk) begin
    if (phase == WAIT && ended)               count <= samples_mask;
    else if (phase == WAIT || phase == SAMPLE) count <= count - 7'd1;
    else                                      count <= settle_mask;
    if (!busy || restart || decide) votes <= {1'b0, samples_mask};
    else                            votes <= votes - 8'(sampling && agree);
  end

  // the write data stays steady from a clock before its gate to a clock after
  always_ff @(posedge clk)
    if (start) begin
      write_data <= '0;
      target     <= band;
      step       <= 4'd0;
      half       <= 1'b0;
    end else if (!busy && shift) write_data <= {write_data[6:0], sdi_synced};
    else if (restart) begin
      half       <= 1'b0;
      write_data <= trial;
    end else if (split) begin
      half       <= 1'b1;
      write_data <= under;
    end else if (decide) begin
      half       <= 1'b0;
      step       <= step + 4'd1;
      write_data <= decided;
    end
endmodule
