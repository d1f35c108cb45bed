`timescale 1ns/1ps
// tb_xing: xing_word between unrelated clocks, both ratios. Every word the
// destination takes must be one the source accepted, in order, never mixed.
module tb_xing;
  logic sc = 0, dc = 0, rst_n = 1;
  logic [31:0] sd, dd;
  logic busy, taken, dv;
  real ps, pd;
  int seed = 1;
  int errors = 0, got = 0, k;
  logic [31:0] q[$];
  xing_word #(.W(32), .RST_VAL(32'h0)) dut (.s_clk(sc), .s_rst_n(rst_n), .s_load(1'b1), .s_data(sd),
    .s_busy(busy), .s_taken(taken), .d_clk(dc), .d_rst_n(rst_n), .d_valid(dv), .d_data(dd));
  always #(ps / 2) sc = ~sc;
  always #(pd / 2) dc = ~dc;
  always @(posedge sc) begin
    if (taken) q.push_back(sd);
    sd <= $urandom;
  end
  always @(posedge dc) if (dv) begin
    #0.001;
    got++;
    while (q.size() > 0 && q[0] != dd) void'(q.pop_front());
    if (q.size() == 0) begin errors++; $display("FAIL word %h never sent", dd); end
    else void'(q.pop_front());
  end
  initial begin
    void'($urandom(seed));   // fixed seed
    if (!$value$plusargs("ps=%f", ps)) ps = 20.0;
    if (!$value$plusargs("pd=%f", pd)) pd = 13.7;
    sd = 0;
    #1 rst_n = 0; #50 rst_n = 1;
    repeat (3000) @(posedge sc);
    if (got < 100) begin errors++; $display("FAIL only %0d words crossed", got); end
    $display("words = %0d", got);
    if (errors == 0) $display("RESULT PASS"); else $display("RESULT FAIL %0d", errors);
    $finish;
  end
endmodule
