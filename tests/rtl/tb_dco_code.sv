`timescale 1ns/1ps
// tb_dco_code: the DCO word to the legs (reset code, thermometer codes of band,
// vernier and fine,
// W - P/32 with its saturation), and the mean of the first-order dither.
module tb_dco_code;
  logic clk = 0, rst_n = 1, wv = 0, dith, tag = 0, tag_q;
  logic [3:0] band; logic [4:0] vern; logic [15:0] band_v; logic [23:0] w; logic [11:0] p;
  logic [14:0] band_t, fine_t; logic [3:0] fine_b; logic [11:0] prop; logic [15:0] frac;
  int seed = 3;
  int errors = 0;
  dco_code #(.F(16)) dut (.clk(clk), .rst_n(rst_n), .word_valid(wv), .band(band), .vern(vern), .w(w), .p(p), .tag(tag), .tag_q(tag_q),
    .band_t(band_t), .band_v(band_v), .fine_t(fine_t), .fine_b(fine_b), .prop(prop), .frac(frac));
  dsm #(.F(16)) u_dsm (.clk(clk), .rst_n(rst_n), .frac(frac), .dith(dith));
  always #5 clk = ~clk;
  task automatic chk(input string s, input bit ok); if (!ok) begin errors++; $display("FAIL %s", s); end endtask
  initial begin
    real weff, mean;
    int ones, f;
    void'($urandom(seed));   // fixed seed
    #1 rst_n = 0; #10;
    chk("reset band 8", band_t == 15'h00ff);
    chk("reset vernier v = 0", band_v == 16'h0000);
    chk("reset fine 128", fine_t == 15'h00ff && fine_b == 0 && prop == 0);
    rst_n = 1;
    for (int i = 0; i < 2000; i++) begin
      band = $urandom; vern = $urandom % 17; w = $urandom; p = $urandom; tag = $urandom;
      @(negedge clk) wv = 1;
      @(negedge clk) wv = 0;
      weff = real'(w) / 65536.0 - real'(p) / 32.0;
      if (weff < 0) weff = 0;
      f = int'($floor(weff));
      chk($sformatf("band_t %0d", band), $countones(band_t) == band && band_t == ((15'h7fff << band) ^ 15'h7fff));
      chk($sformatf("fine %0d got %0d", f, 16 * $countones(fine_t) + fine_b),
          16 * $countones(fine_t) + fine_b == f && fine_t == ((15'h7fff << (f / 16)) ^ 15'h7fff));
      // band 15 is every capacitor off: the vernier's 16 sub-units too, whatever v
      if (band == 4'd15) chk($sformatf("band_v at band 15, v %0d", vern), band_v == 16'hffff);
      else chk($sformatf("band_v %0d", vern), $countones(band_v) == vern && band_v == 16'((17'h1ffff << vern) ^ 17'h1ffff));
      chk("prop", prop == p);
      chk("search tag taken with the word", tag_q == tag);
      chk("frac", (weff - f) * 65536.0 - real'(frac) < 1.0 && (weff - f) * 65536.0 - real'(frac) > -1.0);
    end
    // dither mean
    band = 8; vern = 0; w = {8'd100, 16'd19661}; p = 0;     // fraction 0.3
    @(negedge clk) wv = 1; @(negedge clk) wv = 0;
    ones = 0;
    repeat (4096) @(negedge clk) ones += dith;
    mean = ones / 4096.0;
    chk($sformatf("dither mean %0.4f", mean), mean > 0.299 && mean < 0.301);
    if (errors == 0) $display("RESULT PASS"); else $display("RESULT FAIL %0d", errors);
    $finish;
  end
endmodule
