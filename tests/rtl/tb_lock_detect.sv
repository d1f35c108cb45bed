`timescale 1ns/1ps
// tb_lock_detect: lock after a block of 16 cycles with |y| <= 2^-4, no run
// (the ALGC's |y1| under 1/2) and at least 6 sign changes; none with a large
// |y|, with signs in runs, or while the ALGC reports a run; loss after 8
// cycles of |y| > 2^-2; the RUP/RDN imbalance over 256 cycles.
module tb_lock_detect;
  logic clk = 0, rst_n = 1, en = 1, clear = 0, e = 0, rup = 0, rdn = 0, lock, lost, bt, run_s = 0;
  logic [15:0] ymag; logic signed [9:0] imb;
  int seed = 5;
  int errors = 0, n;
  lock_detect dut (.clk(clk), .rst_n(rst_n), .en(en), .clear(clear), .e(e), .ymag(ymag), .run_s(run_s),
    .lk_sh(4'd4), .ul_sh(4'd2), .lk_cnt(5'd16), .rup(rup), .rdn(rdn), .lock(lock), .lost(lost),
    .imbalance(imb), .blk_tgl(bt));
  always #5 clk = ~clk;
  task automatic chk(input string m, input bit ok); if (!ok) begin errors++; $display("FAIL %s", m); end endtask
  initial begin
    void'($urandom(seed));   // fixed seed
    #1 rst_n = 0; #10 rst_n = 1;
    // large |y|, alternating: no lock
    ymag = 16'h1000;
    repeat (100) @(negedge clk) e = ~e;
    chk("lock with |y| = 2^-3", !lock);
    // small |y|, signs in runs of 6 (slewing back and forth): no lock
    ymag = 16'h0200;
    for (int i = 0; i < 200; i++) @(negedge clk) e = ((i / 6) % 2 == 1);
    chk("lock with signs in runs of 6", !lock);
    // small |y|, alternating, but the ALGC reports a run: no lock
    run_s = 1;
    repeat (100) @(negedge clk) e = ~e;
    chk("lock while the ALGC reports a run", !lock);
    run_s = 0;
    // small |y|, alternating: lock within 16..32 cycles
    n = 0;
    while (!lock && n < 100) begin @(negedge clk) e = ~e; n++; end
    chk($sformatf("lock after %0d cycles", n), lock && n <= 33);
    // small |y| with a pair every 8 cycles (dither): stays locked
    repeat (100) @(negedge clk) e = ~e;
    // loss: |y| > 2^-2 for 8 cycles
    ymag = 16'h3000; n = 0;
    while (lock && n < 50) begin @(negedge clk); n++; end
    chk($sformatf("loss after %0d cycles", n), !lock && n >= 8 && n <= 10);
    // small |y|, random signs (a noise-dominated loop, phase held): lock
    ymag = 16'h0100; n = 0;
    while (!lock && n < 200) begin @(negedge clk) e = $urandom; n++; end
    chk($sformatf("lock with random signs and small |y| after %0d cycles", n), lock);
    // imbalance: 200 RUP, 20 RDN in a block
    repeat (300) @(negedge clk) begin rup = 0; rdn = 0; end
    @(posedge bt or negedge bt);
    for (int i = 0; i < 256; i++) @(negedge clk) begin rup = (i < 200); rdn = (i >= 200 && i < 220); end
    rup = 0; rdn = 0;
    @(negedge clk);
    $display("imbalance = %0d", imb);
    chk("imbalance", imb >= 178 && imb <= 182);
    if (errors == 0) $display("RESULT PASS"); else $display("RESULT FAIL %0d", errors);
    $finish;
  end
endmodule
