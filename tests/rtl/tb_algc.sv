`timescale 1ns/1ps
// tb_algc: the two leaky integrators with the dead-zone second stage.
//   alternating signs, a mean sign under 1/4, or the dither's pairs: g falls to g_min
//   a mean sign between 1/4 and 1/2: g holds (a residual the transfer will take)
//   a constant sign: g rises to 1 (geometrically from g_min, then to 1)
//   no_fall (TRACK until a window held at the entry gain): alternating signs hold g,
//   a constant sign still raises it
//   loads: init 1, wake 2^-gw, schedule 2^-ls; g >= g_min always
module tb_algc;
  logic clk = 0, rst_n = 1, en = 0, e = 0, init = 0, lw = 0, ls = 0, nf = 0;
  logic [3:0] g1, g2, gmin, gw, lsh;
  logic [15:0] g, ymag;
  logic run_s, bias_s;
  int errors = 0;
  logic [15:0] gh;
  algc dut (.clk(clk), .rst_n(rst_n), .en(en), .no_fall(nf), .e(e), .init(init), .load_wake(lw),
    .load_s(ls), .ls_sh(lsh), .g1_sh(g1), .g2_sh(g2), .gmin_sh(gmin), .gw_sh(gw),
    .g(g), .ymag(ymag), .run_s(run_s), .bias_s(bias_s));
  always #5 clk = ~clk;
  always @(posedge clk) if (rst_n && g < (16'h8000 >> gmin)) begin errors++; $display("FAIL g below g_min"); end
  task automatic chk(input string m, input bit ok); if (!ok) begin errors++; $display("FAIL %s", m); end endtask
  // run n cycles of a sign pattern of period len with ups '+' in its first nup places
  task automatic pattern(input int n, input int len, input int nup);
    for (int i = 0; i < n; i++) @(negedge clk) e = ((i % len) < nup);
  endtask
  // n cycles of signs with a mean m, spread evenly (first-order delta-sigma)
  task automatic biased(input int n, input real m);
    real acc = 0.0;
    for (int i = 0; i < n; i++) begin
      acc += (1.0 + m) / 2.0;
      @(negedge clk) e = (acc >= 1.0);
      if (acc >= 1.0) acc -= 1.0;
    end
  endtask
  task automatic start_at(input int sh);
    @(negedge clk) begin ls = 1; lsh = sh; end
    @(negedge clk) ls = 0;
  endtask
  initial begin
    g1 = 4; g2 = 4; gmin = 9; gw = 3; lsh = 0;
    #1 rst_n = 0; #10 rst_n = 1;
    en = 1;
    // alternating: from 1 to g_min (ln 512 x 16 ~ 100 cycles)
    @(negedge clk) init = 1; @(negedge clk) init = 0;
    pattern(300, 2, 1);
    $display("alternating: g = %0d (g_min %0d)", g, 16'h8000 >> gmin);
    chk("alternating signs: g at g_min", g == (16'h8000 >> gmin));
    // the dither's pairs (++--): g_min
    start_at(2); pattern(300, 4, 2);
    chk($sformatf("pairs: g = %0d", g), g == (16'h8000 >> gmin));
    // mean sign 0.19 (under 1/4), spread: g_min
    start_at(2); biased(400, 0.19);
    chk($sformatf("bias 0.19: g = %0d", g), g == (16'h8000 >> gmin));
    // mean sign 3/8 (between 1/4 and 1/2), spread: the gain holds at 2^-3
    // (y1 starts at 0: g falls while it builds up, then holds)
    start_at(3); biased(100, 0.375); gh = g; biased(300, 0.375);
    $display("bias 0.375: g = %0d after 100 cycles, %0d after 400", gh, g);
    chk($sformatf("bias 0.375 holds: g = %0d, was %0d", g, gh), g > gh - gh / 8 && g <= gh);
    // constant sign from g_min: rises to 1
    start_at(9); e = 1;
    pattern(600, 1, 1);
    chk($sformatf("constant sign: g = %h", g), g >= 16'h7f00);
    chk("run flag", run_s && bias_s);
    e = 0; start_at(9);
    pattern(600, 1, 0);
    chk($sformatf("constant negative sign: g = %h", g), g >= 16'h7f00);
    // no_fall: alternating signs hold the gain; a run still raises it
    start_at(4); nf = 1; pattern(100, 2, 1);
    chk($sformatf("no_fall, alternating: g = %h", g), g == 16'h0800);
    e = 1; pattern(40, 1, 1);
    chk($sformatf("no_fall, constant sign: g = %h rises", g), g > 16'h0800);
    nf = 0;
    // loads
    en = 0;
    @(negedge clk) lw = 1; @(negedge clk) lw = 0;
    chk($sformatf("wake gain %h", g), g == 16'h1000);
    start_at(4);
    chk($sformatf("schedule gain %h", g), g == 16'h0800);
    @(negedge clk) init = 1; @(negedge clk) init = 0;
    chk($sformatf("init gain %h", g), g == 16'h8000);
    if (errors == 0) $display("RESULT PASS"); else $display("RESULT FAIL %0d", errors);
    $finish;
  end
endmodule
