`timescale 1ns/1ps
// tb_pi_filter: the proportional word P = 2 g alpha U 16 (saturated) with U's
// normalisation n, the integral step g beta U, and the transfer of the mean
// proportional correction (a window from a sign change to the first sign
// change 2^k cycles on, less e.P/2 at each end, less the curve's bias at g = 1
// and 2^-1).
module tb_pi_filter;
  logic clk = 0, rst_n = 1, e = 1, p_en = 1, int_en = 0, hold = 0, load = 0, adj = 0, xs = 0;
  logic [15:0] g; logic [3:0] a, s; logic [4:0] b; logic [7:0] lv; logic signed [17:0] av;
  logic [2:0] k; logic xb, xd, xg, xf; logic [23:0] w; logic [11:0] p; logic [7:0] ii;
  logic [4:0] un; logic signed [6:0] ub; logic signed [4:0] uh;
  int errors = 0;
  pi_filter dut (.clk(clk), .rst_n(rst_n), .e(e), .g(g), .a_sh(a), .s_sh(s), .b_sh(b), .un(un), .ub(ub), .uh(uh), .p_en(p_en),
    .int_en(int_en), .hold(hold), .load(load), .load_val(lv), .adj(adj), .adj_val(av),
    .xfer_start(xs), .xfer_k(k), .xfer_busy(xb), .xfer_done(xd), .xfer_big(xg), .xfer_fine(xf), .w(w), .p(p), .i_int(ii));
  always #5 clk = ~clk;
  real w0, w1, want;
  task automatic chk(input string m, input bit ok); if (!ok) begin errors++; $display("FAIL %s", m); end endtask
  // + + + - from a window's start until it closes; w0 and w1 around it
  task automatic pattern();
    w0 = w / 65536.0;
    @(negedge clk) begin xs = 1; e = 0; end
    @(negedge clk) xs = 0;
    for (int i = 0; i < 40 && !xd; i++) begin e = (i % 4 != 3); @(negedge clk); end
    repeat (2) @(negedge clk);
    w1 = w / 65536.0;
  endtask
  initial begin
    logic [15:0] gb [0:2] = '{16'h8000, 16'h4000, 16'h1000};
    int np;
    a = 4; s = 9; b = 14; k = 5; av = 0; lv = 100; ub = 7'sd0; uh = 5'sd0;
    un = {2'd1, 3'd0};                          // n = 1
    #1 rst_n = 0; #10 rst_n = 1;
    // P word, n = 1: g = 1 -> 1024; g = 2^-5 -> 32; g = 2^-9 -> 2
    g = 16'h8000; #1 chk($sformatf("P at g=1: %0d", p), p == 1024);
    g = 16'h0400; #1 chk($sformatf("P at g=2^-5: %0d", p), p == 32);
    g = 16'h0040; #1 chk($sformatf("P at g=2^-9: %0d", p), p == 2);
    a = 5; g = 16'h0400; #1 chk($sformatf("P at alpha 2^-5: %0d", p), p == 16);
    a = 4;
    // the normalisation: n = 0.75 {0, 4}, 2.5 {2, 2}, 4.5 {3, 1}, 7.5 {3, 7} (saturated)
    un = {2'd0, 3'd4}; g = 16'h0400; #1 chk($sformatf("P at n=0.75, g=2^-5: %0d", p), p == 24);
    un = {2'd2, 3'd2}; g = 16'h0040; #1 chk($sformatf("P at n=2.5, g=2^-9: %0d", p), p == 5);
    un = {2'd3, 3'd1}; g = 16'h1000; #1 chk($sformatf("P at n=4.5, g=2^-3: %0d", p), p == 576);
    un = {2'd3, 3'd7}; g = 16'h8000; #1 chk($sformatf("P at n=7.5, g=1: %0d", p), p == 4095);
    // integral at n = 2.5: 64 cycles of g = 1, e = +1: 64 x 2.5 x 2^-5 = 5 LSB
    un = {2'd2, 3'd2};
    @(negedge clk) load = 1; @(negedge clk) load = 0;
    g = 16'h8000; int_en = 1; e = 1;
    repeat (64) @(negedge clk);
    int_en = 0;
    chk($sformatf("integral at n = 2.5: %h", w), w == {8'd105, 16'd0});
    un = {2'd1, 3'd0};
    p_en = 0; #1 chk("P off", p == 0); p_en = 1;
    // load, then integral: 64 cycles of g = 1, e = +1: 64 x 2^-5 = 2 LSB
    @(negedge clk) load = 1; @(negedge clk) load = 0;
    chk("load", w == {8'd100, 16'd0});
    g = 16'h8000; int_en = 1; e = 1;
    repeat (64) @(negedge clk);
    int_en = 0;
    chk($sformatf("integral 64 cycles: %h", w), w == {8'd102, 16'd0});
    g = 16'h1000; e = 0;
    repeat (2) @(negedge clk);
    // transfer: g = 2^-3 (P = 128, 4 LSB a step), k = 4; the signs repeat
    // + + + - (mean 1/2). The window opens at the first sign change, runs 16
    // cycles and closes at the next change: + + + - ... from a '+' after a '-'
    // to the first change after 16 cycles. Expected: (sum e.P - (e_a P + e_b P)/2)
    // / (n - 1) / 32, and within 12 % for the linear n-correction.
    k = 4; #1 np = p;
    pattern();
    want = np / 32.0 * 0.5;       // the mean of the pattern: 1/2 of a 4-LSB step
    $display("transfer moved I by %0.4f LSB, want %0.4f (fine %b)", w1 - w0, want, xf);
    chk("transfer", (w1 - w0) > 0.8 * want && (w1 - w0) < 1.2 * want);
    chk("transfer: phase held (mean 1/2 < 3/4)", xf);
    // the curve's bias (ub = 8 LSB) at g = 1 (P = 1024, 32 LSB a step) and (uh = 3)
    // at 2^-1 (16 LSB), k = 3, the same pattern: the mean less the bias; none at 2^-3
    foreach (gb[j]) begin
      g = gb[j]; ub = 7'sd8; uh = 5'sd3; k = 3; #1 np = p;
      pattern();
      want = np / 32.0 * 0.5 - (j == 0 ? 8.0 : (j == 1 ? 3.0 : 0.0));
      $display("transfer at g %h with bias 8 moved I by %0.4f LSB, want %0.4f", g, w1 - w0, want);
      chk($sformatf("bias at g %h", g), (w1 - w0) > want - 0.2 * np / 64.0 && (w1 - w0) < want + 0.2 * np / 64.0);
    end
    ub = 7'sd0; uh = 5'sd0; g = 16'h1000;
    // band move re-centre (10.8 codes)
    av = -18'sd40 * 256;
    @(negedge clk) adj = 1; @(negedge clk) adj = 0;
    chk("adjust", ii == 8'(int'(w1) - 40));
    // a fractional compensation (a vernier sub-step): +2.375 codes, exact
    w0 = w / 65536.0;
    av = 18'sd608;
    @(negedge clk) adj = 1; @(negedge clk) adj = 0;
    w1 = w / 65536.0;
    chk($sformatf("fractional adjust %0.4f, want 2.375", w1 - w0), (w1 - w0) > 2.3749 && (w1 - w0) < 2.3751);
    // a move drops the open transfer window (its average restarts: F18)
    @(negedge clk) xs = 1;
    @(negedge clk) xs = 0;
    repeat (3) @(negedge clk);
    chk("window open before the move", xb);
    av = 18'sd0;
    @(negedge clk) adj = 1; @(negedge clk) adj = 0;
    chk("window dropped by the move", !xb);
    // saturation at 0
    av = -18'sd300 * 256;
    @(negedge clk) adj = 1; @(negedge clk) adj = 0;
    chk("clamp at 0", w == 0);
    if (errors == 0) $display("RESULT PASS"); else $display("RESULT FAIL %0d", errors);
    $finish;
  end
endmodule
