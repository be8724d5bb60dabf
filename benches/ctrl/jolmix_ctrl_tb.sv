`timescale 1ns/1ps
module jolmix_ctrl_tb;

  // 66 MHz clock; sclk at clk/4 with a drifting phase
  localparam real PERIOD = 15.152;
  localparam real SCLK_HALF = 30.32;

  logic       clk = 1'b0, rst_n = 1'b1;
  logic       sclk = 1'b0, sen = 1'b0, sdi = 1'b0, sdo;
  logic [1:0] band = 2'd0;
  logic       cal = 1'b0, dc_sign;
  logic [7:0] code;
  logic       en, busy, done;

  always #(PERIOD / 2) clk = !clk;

  jolmix_ctrl dut (.*);
  jolmix_ctrl_mixer mixer (.clk, .code, .band, .dc_sign);

  integer register_failures = 0, hop_failures = 0, reset_failures = 0, x_outputs = 0;
  integer clocks = 0;

  always @(posedge clk) clocks <= clocks + 1;

  // any unknown output, at every clock (a reduction: $isunknown of a concatenation misreads in icarus)
  always @(negedge clk)
    if ((^{sdo, code, en, busy, done}) === 1'bx) begin
      if (x_outputs < 10) $display("unknown output at %.1f ns: code %b en %b busy %b done %b sdo %b",
                                   $realtime, code, en, busy, done, sdo);
      x_outputs++;
    end

  // serial frames: read bit, address, data; sdi changes on sclk's falling edge
  task automatic frame(input logic read, input logic [2:0] address, input logic [7:0] value,
                       output logic [7:0] result);
    logic [11:0] bits;
    bits = {read, address, value};
    result = '0;
    sen = 1'b1;
    #(SCLK_HALF);
    for (int i = 11; i >= 0; i--) begin
      sdi = bits[i];
      #(SCLK_HALF);
      sclk = 1'b1;
      if (i < 8) result = {result[6:0], sdo};
      #(SCLK_HALF);
      sclk = 1'b0;
    end
    #(SCLK_HALF);
    sen = 1'b0;
    #(4 * SCLK_HALF);
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] value);
    logic [7:0] ignored;
    frame(1'b0, address, value, ignored);
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] value);
    frame(1'b1, address, 8'h00, value);
  endtask

  task automatic expect_register(input logic [2:0] address, input logic [7:0] value, input string what);
    logic [7:0] got;
    read_register(address, got);
    if (got !== value) begin
      $display("register %0d (%s): read %h, expected %h", address, what, got, value);
      register_failures++;
    end
  endtask

  function automatic real dac_mv(input logic [7:0] value);
    return (value[7] ? -1.0 : 1.0) * value[6:0] * mixer.lsb_mv;
  endfunction

  // a search of one band from cal's edge to done; returns the clocks it took
  task automatic search(input logic [1:0] which, output integer took);
    integer begun;
    band = which;
    repeat (4) @(posedge clk);
    #1 cal = 1'b1;
    begun = clocks;
    @(posedge busy);
    #1 cal = 1'b0;
    @(posedge done);
    took = clocks - begun;
    repeat (2) @(posedge clk);
  endtask

  // the codes seen on the pins for each band, no clock edge between
  task automatic codes_on_pins(output logic [3:0][7:0] seen);
    logic [1:0] kept;
    kept = band;
    for (int b = 0; b < 4; b++) begin
      band = 2'(b);
      #0.5 seen[b] = code;
    end
    band = kept;
    #0.5;
  endtask

  // out of reset: en high, every code zero, idle, nothing unknown
  task automatic check_reset_state(input string when);
    logic [3:0][7:0] seen;
    codes_on_pins(seen);
    if ((^{sdo, seen, en, busy, done}) === 1'bx || seen !== '0 || en !== 1'b1 || busy !== 1'b0
        || done !== 1'b0) begin
      $display("%s: codes %h en %b busy %b done %b sdo %b", when, seen, en, busy, done, sdo);
      reset_failures++;
    end
  endtask

  task automatic register_test();
    logic [7:0] pattern;
    logic [3:0][7:0] seen;
    expect_register(3'd4, 8'hf3, "control default");
    for (int pass = 0; pass < 3; pass++) begin
      for (int k = 0; k < 4; k++) begin
        pattern = pass == 0 ? 8'(8'h5a ^ (k * 8'h33)) : pass == 1 ? 8'(~(8'h5a ^ (k * 8'h33))) : 8'(k * 8'h41);
        write_register(3'(k), pattern);
      end
      write_register(3'd4, pass == 0 ? 8'h25 : pass == 1 ? 8'hda : 8'hff);
      for (int k = 0; k < 4; k++) begin
        pattern = pass == 0 ? 8'(8'h5a ^ (k * 8'h33)) : pass == 1 ? 8'(~(8'h5a ^ (k * 8'h33))) : 8'(k * 8'h41);
        expect_register(3'(k), pattern, "code");
      end
      expect_register(3'd4, pass == 0 ? 8'h25 : pass == 1 ? 8'hd2 : 8'hf7, "control");
      if (en !== (pass != 0)) begin
        $display("en pin %b after a control write", en);
        register_failures++;
      end
      codes_on_pins(seen);
      for (int k = 0; k < 4; k++) begin
        pattern = pass == 0 ? 8'(8'h5a ^ (k * 8'h33)) : pass == 1 ? 8'(~(8'h5a ^ (k * 8'h33))) : 8'(k * 8'h41);
        if (seen[k] !== pattern) begin
          $display("code pins for band %0d: %h, expected %h", k, seen[k], pattern);
          register_failures++;
        end
      end
    end
    // status reads the pins; status and the spare addresses take no write
    write_register(3'd5, 8'hff);
    write_register(3'd6, 8'hff);
    write_register(3'd7, 8'hff);
    expect_register(3'd5, {6'b0, done, busy}, "status");
    expect_register(3'd6, 8'h00, "spare");
    expect_register(3'd7, 8'h00, "spare");
    write_register(3'd4, 8'hf3);
    expect_register(3'd4, 8'hf3, "control restored");
  endtask

  // during a search: status reads busy, and writes are dropped
  task automatic busy_write_test();
    logic [7:0] earlier;
    read_register(3'd2, earlier);
    band = 2'd0;
    repeat (4) @(posedge clk);
    #1 cal = 1'b1;
    @(posedge busy);
    #1 cal = 1'b0;
    expect_register(3'd5, 8'h01, "status while busy");
    write_register(3'd2, ~earlier);
    write_register(3'd4, 8'h00);
    @(posedge done);
    expect_register(3'd2, earlier, "code written while busy");
    expect_register(3'd4, 8'hf3, "control written while busy");
    expect_register(3'd5, 8'h02, "status when done");
  endtask

  // noiseless: the same offsets with and without a band hop in the middle of the search
  task automatic hop_test(input integer trials);
    integer seed, took, away_at, away_for;
    logic [1:0] which, other;
    logic [7:0] quiet, hopped, other_code;
    logic [3:0][7:0] earlier, later;
    real kept_noise;
    kept_noise = mixer.noise_mv;
    mixer.noise_mv = 0.0;
    seed = 4242;
    for (int t = 0; t < trials; t++) begin
      which = 2'(t);
      other = 2'(t + 1 + t / 4);
      for (int b = 0; b < 4; b++) mixer.offset_mv[b] = $dist_normal(seed, 0, 5000000) / 1.0e6;
      // the other band pulls the other way, so that a sample taken there would count
      mixer.offset_mv[other] = mixer.offset_mv[which] > 0.0 ? -20.0 : 20.0;
      search(which, took);
      quiet = code;
      write_register(3'(which), 8'h00);
      write_register(3'(other), 8'(8'h11 * (t + 1)));
      codes_on_pins(earlier);
      away_at = 40 + $unsigned($random(seed)) % (took - 120);
      away_for = t == trials - 1 ? 3 * took : 3 + $unsigned($random(seed)) % 600;
      band = which;
      repeat (4) @(posedge clk);
      #1 cal = 1'b1;
      @(posedge busy);
      #1 cal = 1'b0;
      repeat (away_at) @(posedge clk);
      #3 band = other;
      #0.5 other_code = code;
      repeat (away_for) begin
        @(posedge clk);
        if (!busy) begin
          $display("hop %0d: the search ended while band was away", t);
          hop_failures++;
          break;
        end
      end
      #3 band = which;
      if (busy) @(posedge done);
      repeat (2) @(posedge clk);
      hopped = code;
      codes_on_pins(later);
      if (hopped !== quiet || other_code !== earlier[other] || later[other] !== earlier[other]) begin
        $display("hop %0d: band %0d found %h with a hop, %h without; band %0d code %h %h %h",
                 t, which, hopped, quiet, other, earlier[other], other_code, later[other]);
        hop_failures++;
      end
      for (int b = 0; b < 4; b++)
        if (b != which && later[b] !== earlier[b]) begin
          $display("hop %0d: band %0d changed from %h to %h", t, b, earlier[b], later[b]);
          hop_failures++;
        end
    end
    mixer.noise_mv = kept_noise;
  endtask

  // reset in the middle of a search: every code zero, en high, idle, at once
  task automatic reset_test(input integer trials);
    integer seed, took;
    seed = 77;
    for (int t = 0; t < trials; t++) begin
      for (int k = 0; k < 4; k++) write_register(3'(k), 8'(8'h93 + 8'h11 * k));
      write_register(3'd4, 8'h21);
      band = 2'(t);
      repeat (4) @(posedge clk);
      #1 cal = 1'b1;
      @(posedge busy);
      #1 cal = 1'b0;
      // asserted and checked between two clock edges: no edge takes part
      repeat (1 + $unsigned($random(seed)) % 40) @(negedge clk);
      #(($unsigned($random(seed)) % 200) / 100.0) rst_n = 1'b0;
      #2 check_reset_state("reset during a search");
      repeat (3) @(posedge clk);
      #2 rst_n = 1'b1;
      repeat (3) @(posedge clk);
      check_reset_state("after the reset");
      expect_register(3'd4, 8'hf3, "control after reset");
      for (int k = 0; k < 4; k++) expect_register(3'(k), 8'h00, "code after reset");
      expect_register(3'd5, 8'h00, "status after reset");
      if (reset_failures != 0 || register_failures != 0) break;
      search(band, took);
    end
  endtask

  // searches with noise: the residual |offset + dac| within one lsb
  task automatic residual_test(input integer cases, input integer base_seed, output integer misses,
                               output integer took);
    integer seed, clocks_taken;
    real residual;
    logic [1:0] which;
    misses = 0;
    took = 0;
    seed = base_seed;
    mixer.noise_seed = base_seed + 1;
    for (int c = 0; c < cases; c++) begin
      which = 2'(c);
      mixer.offset_mv[which] = $dist_normal(seed, 0, 5000000) / 1.0e6;
      search(which, clocks_taken);
      took = clocks_taken;
      residual = mixer.offset_mv[which] + dac_mv(code);
      if (residual > mixer.lsb_mv || residual < -mixer.lsb_mv) begin
        misses++;
        $display("miss: case %0d offset %.4f mV code %h residual %.4f mV", c, mixer.offset_mv[which],
                 code, residual);
      end
    end
  endtask

  initial begin
    integer cases, samples, settle, misses, took;
    string mode;
    real lsb, noise;
    if (!$value$plusargs("mode=%s", mode)) mode = "all";
    if (!$value$plusargs("cases=%d", cases)) cases = 1000;
    if (!$value$plusargs("lsb=%f", lsb)) lsb = 0.27;
    if (!$value$plusargs("noise=%f", noise)) noise = 0.6;
    mixer.lsb_mv = lsb;
    mixer.noise_mv = noise;
    for (int b = 0; b < 4; b++) mixer.offset_mv[b] = 0.0;

    #0.1 rst_n = 1'b0;
    #1 check_reset_state("in reset before a clock");
    repeat (4) @(posedge clk);
    #2 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    check_reset_state("out of reset");

    if (mode == "all") begin
      register_test();
      busy_write_test();
      hop_test(12);
      reset_test(6);
      $display("register_failures = %0d", register_failures);
      $display("hop_failures = %0d", hop_failures);
      $display("reset_failures = %0d", reset_failures);
    end

    if ($value$plusargs("samples=%d", samples) || $value$plusargs("settle=%d", settle)) begin
      if (!$value$plusargs("samples=%d", samples)) samples = 7;
      if (!$value$plusargs("settle=%d", settle)) settle = 3;
      write_register(3'd4, 8'(8'h80 | samples << 4 | settle));
    end
    residual_test(cases, 1000, misses, took);
    $display("cases = %0d", cases);
    $display("residual_misses = %0d", misses);
    $display("residual_pass_pct = %.2f", 100.0 * (cases - misses) / cases);
    $display("search_clocks = %0d", took);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end
endmodule
