`timescale 1ns/1ps
// tb_lock_detect: lock after a block of 16 cycles with |y| <= 2^-4, no run
// (the ALGC's |y1| under 1/2) and at least 6 sign changes; none with a large
// |y|, with signs in runs, or while the ALGC reports a run; no loss at
// g = 0.375 with alternating signs, loss after 8 cycles above 2^-1;
// the RUP/RDN imbalance over 256 cycles.
// Loss on a run of equal signs (F7, F16): run_len(N) = lr16 + (16 - N) lr_sl / 2
// = 24 at N = 16, 30 at N = 10 (lr16 = 24, lr_sl = 2): loss on the run's
// run_len-th sign, none with runs one shorter; the gain latched at the run's
// first sign (a gain that rises during the run, as the ALGC's does, below the
// loss threshold: the run still drops lock); none over long random signs; the
// block's peak gain above 2^-1 (gain_hi); a run begun at 2^-5 and 2^-4 drops
// lock at 3/4 and 1/2 of the length.
module tb_lock_detect;
  logic clk = 0, rst_n = 1, en = 1, clear = 0, e = 0, rup = 0, rdn = 0, lock, lost, bt, run_s = 0, ghi;
  logic [4:0] nn = 5'd16; int lost_n = 0, k;
  logic [15:0] ymag; logic signed [9:0] imb;
  int seed = 5;
  int errors = 0, n;
  lock_detect dut (.clk(clk), .rst_n(rst_n), .en(en), .clear(clear), .e(e), .ymag(ymag), .run_s(run_s),
    .lk_sh(4'd4), .ul_sh(4'd1), .lk_cnt(5'd16), .n(nn), .lr16(6'd24), .lr_sl(3'd2),
    .rup(rup), .rdn(rdn), .lock(lock), .lost(lost), .imbalance(imb), .gain_hi(ghi), .blk_tgl(bt));
  always @(posedge clk) if (lost) lost_n++;
  // lock again (small |y|, alternating), then hold e for `len` signs; returns
  // the cycles to lock low (0: still locked)
  task automatic run_of(input int len, input logic [15:0] y0, input logic [15:0] y1, output int at);
    ymag = y0; k = 0;
    while (!lock && k < 100) begin @(negedge clk) e = ~e; k++; end
    repeat (40) @(negedge clk) e = ~e;
    at = 0;
    for (int i = 1; i <= len; i++) begin
      @(negedge clk); e = 1'b1;
      if (i > len / 2) ymag = y1;       // the gain rises during the run
      @(posedge clk); #1;
      if (!lock && at == 0) at = i;
    end
    @(negedge clk) e = 1'b0;
  endtask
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
    // the gain rule at the register's shift (here 1: 2^-1): g = 0.375 with
    // alternating signs is below it, no loss
    ymag = 16'h3000;
    repeat (100) @(negedge clk) e = ~e;
    chk("lock lost at g = 0.375 with alternating signs", lock);
    // a run begun at that gain (>= 2^-4): lost at half the length (12)
    n = 0;
    while (lock && n < 50) begin @(negedge clk); n++; end
    chk($sformatf("a run begun at 2^-1.4 lost lock after %0d cycles (12 wanted)", n), !lock && n >= 11 && n <= 12);
    // g above 2^-1 for 8 cycles, alternating signs (a wide limit cycle): loss
    ymag = 16'h0100; n = 0;
    while (!lock && n < 100) begin @(negedge clk) e = ~e; n++; end
    ymag = 16'h5000; n = 0;
    while (lock && n < 50) begin @(negedge clk) e = ~e; n++; end
    chk($sformatf("g = 0.625 alternating: lost after %0d cycles (8 wanted)", n), !lock && n >= 8 && n <= 9);
    ymag = 16'h0100;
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
    // run rule at N = 16: runs of 23 hold lock, a run of 24 drops it on its 24th sign
    nn = 5'd16;
    run_of(23, 16'h0040, 16'h0040, n);
    chk($sformatf("N = 16: a run of 23 dropped lock at %0d", n), n == 0 && lock);
    run_of(40, 16'h0040, 16'h0040, n);
    $display("loss_run_n16 = %0d", n);
    chk($sformatf("N = 16: run of 40 lost lock at sign %0d (24 wanted)", n), n == 24);
    // N = 10: 30
    nn = 5'd10;
    run_of(29, 16'h0040, 16'h0040, n);
    chk($sformatf("N = 10: a run of 29 dropped lock at %0d", n), n == 0 && lock);
    run_of(40, 16'h0040, 16'h0040, n);
    $display("loss_run_n10 = %0d", n);
    chk($sformatf("N = 10: run of 40 lost lock at sign %0d (30 wanted)", n), n == 30);
    // the gain rises during the run to 2^-2.4 (below the loss gain): the gain
    // latched at the run's first sign keeps the rule armed
    nn = 5'd16;
    run_of(40, 16'h0040, 16'h1800, n);
    chk($sformatf("rising gain: lost at sign %0d (24 wanted)", n), n == 24);
    // a run that begins at a higher gain (F16, "a slow step where g rises
    // first"): 2^-6 -> the whole length (24), 2^-5 -> 3/4 (18), 2^-4
    // -> half (12)
    run_of(40, 16'h0200, 16'h0200, n);
    chk($sformatf("g0 = 2^-6: lost at sign %0d (24 wanted)", n), n == 24);
    run_of(40, 16'h0400, 16'h0400, n);
    chk($sformatf("g0 = 2^-5: lost at sign %0d (18 wanted)", n), n == 18);
    run_of(40, 16'h0800, 16'h0800, n);
    chk($sformatf("g0 = 2^-4: lost at sign %0d (12 wanted)", n), n == 12);
    // healthy: random signs with small |y| for 20000 cycles (longest run well
    // under 24) and the dither's runs of 13: no loss
    run_of(1, 16'h0040, 16'h0040, n);
    k = lost_n;
    for (int i = 0; i < 10000; i++) @(negedge clk) e = ((i / 13) % 2 == 1);
    for (int i = 0; i < 10000; i++) @(negedge clk) e = $urandom % 2;
    chk($sformatf("losses over a healthy run: %0d", lost_n - k), lost_n == k && lock);
    // peak gain: one cycle above 2^-1 in a block raises gain_hi for that block
    @(posedge bt or negedge bt);
    chk("gain_hi with a small gain", !ghi);
    @(negedge clk) ymag = 16'h4400; @(negedge clk) ymag = 16'h0040;
    @(posedge bt or negedge bt); #1;
    chk("gain_hi missed a one-cycle peak", ghi);
    if (errors == 0) $display("RESULT PASS"); else $display("RESULT FAIL %0d", errors);
    $finish;
  end
endmodule
