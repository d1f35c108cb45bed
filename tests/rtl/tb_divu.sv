`timescale 1ns/1ps
// tb_divu: the band search's divider against integer division, seeded.
module tb_divu;
  logic clk = 0, rst_n = 1, start = 0, busy, done;
  logic [33:0] num; logic [23:0] den; logic [13:0] q;
  logic busy4, done4; logic [15:0] q4;          // the band search's form: 16 bits, 4 a cycle
  longint unsigned ref_q, ref_q4;
  int seed = 7;
  int errors = 0;
  divu #(.NW(34), .DW(24), .QW(14)) dut (.*);
  divu #(.NW(34), .DW(24), .QW(16), .QB(4)) dut4 (.clk(clk), .rst_n(rst_n), .start(start), .num(num),
    .den(den), .busy(busy4), .done(done4), .q(q4));
  always #5 clk = ~clk;
  initial begin
    void'($urandom(seed));   // fixed seed
    #1 rst_n = 0; #10 rst_n = 1;
    for (int i = 0; i < 3000; i++) begin
      num = {$urandom, $urandom} >> ($urandom_range(0, 40));
      den = $urandom >> ($urandom_range(8, 31));
      if (i % 97 == 0) den = 0;
      @(negedge clk) start = 1;
      @(negedge clk) start = 0;
      while (!done) @(negedge clk);
      while (busy4) @(negedge clk);
      ref_q = (den == 0) ? 64'h3fff : num / den;
      if (ref_q > 64'h3fff) ref_q = 64'h3fff;
      ref_q4 = (den == 0) ? 64'hffff : num / den;
      if (ref_q4 > 64'hffff) ref_q4 = 64'hffff;
      if (q4 != 16'(ref_q4)) begin
        errors++;
        if (errors < 10) $display("FAIL (4 a cycle) %0d / %0d = %0d, want %0d", num, den, q4, ref_q4);
      end
      if (q != 14'(ref_q)) begin
        errors++;
        if (errors < 10) $display("FAIL %0d / %0d = %0d, want %0d", num, den, q, ref_q);
      end
    end
    if (errors == 0) $display("RESULT PASS"); else $display("RESULT FAIL %0d", errors);
    $finish;
  end
endmodule
