`timescale 1ns/1ps
// tb_algc: the two leaky integrators. Constant sign: g -> 1. Alternating
// signs: |y| -> g1 g2 / ((2 - g1)(2 - g2)) (paper, eq. 7). g >= g_min always.
module tb_algc;
  logic clk = 0, rst_n = 1, en = 0, e = 0, init = 0, lw = 0;
  logic [3:0] g1, g2, gmin, gw;
  logic [15:0] g, ymag;
  int errors = 0;
  algc dut (.clk(clk), .rst_n(rst_n), .en(en), .e(e), .init(init), .load_wake(lw),
    .g1_sh(g1), .g2_sh(g2), .gmin_sh(gmin), .gw_sh(gw), .g(g), .ymag(ymag));
  always #5 clk = ~clk;
  always @(posedge clk) if (rst_n && g < (16'h8000 >> gmin)) begin errors++; $display("FAIL g below g_min"); end
  task automatic alt(input int a, input int b);
    real want, got, a1, a2;
    g1 = a; g2 = b;
    @(negedge clk) init = 1; @(negedge clk) init = 0; en = 1;
    repeat (2000) @(negedge clk) e = ~e;
    a1 = 1.0 / (1 << a); a2 = 1.0 / (1 << b);
    want = a1 * a2 / ((2 - a1) * (2 - a2));
    got = ymag / 32768.0;
    $display("gamma 2^-%0d 2^-%0d: |y| = %0.5f, eq. 7: %0.5f", a, b, got, want);
    if (got < 0.85 * want || got > 1.15 * want) begin errors++; $display("FAIL alternating |y|"); end
    en = 0;
  endtask
  initial begin
    gmin = 9; gw = 3;
    #1 rst_n = 0; #10 rst_n = 1;
    alt(3, 4); alt(4, 5); alt(2, 3);
    g1 = 3; g2 = 4; en = 1; e = 1;
    repeat (600) @(negedge clk);
    if (g < 16'h7f00) begin errors++; $display("FAIL constant sign: g = %h", g); end
    e = 0;
    repeat (600) @(negedge clk);
    if (g < 16'h7f00) begin errors++; $display("FAIL constant negative sign: g = %h", g); end
    en = 0; e = 1;
    @(negedge clk) lw = 1; @(negedge clk) lw = 0;
    if (g != 16'h1000) begin errors++; $display("FAIL wake gain %h", g); end
    if (errors == 0) $display("RESULT PASS"); else $display("RESULT FAIL %0d", errors);
    $finish;
  end
endmodule
