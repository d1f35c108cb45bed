`timescale 1ns/1ps
// tb_loop: closed-loop test of secal_logic with a minimal behavioural loop of
// its own (the project's real-number model lives in model/; this stand-in
// keeps the logic's tests independent of it).
//   DCO: period linear in the band (capacitive bands) and in the vernier v
//        (one band unit in 16 sub-units, rho = 0.977 of it: the drawn ring's swap
//        leaves ~2 % at tt; from band 14 the vernier ends on band 15, every capacitor off),
//        the fine curve compressive like the measured ring's (the shape the
//        logic's L table assumes: 0.214 % a code at u = 0, 0.03 % at 255):
//        f(b, v, u) = fs / (t0 + dt (b + rho v/16)) . exp(a c u/(c + u)),
//        a = 0.00214, c = 154, dt = (t15 - t0)/15, u = F + DITH + BBUP.P/16;
//        f(0,0,0) = 440 MHz, f(15,0,255) = 950 MHz;
//        `fs` scales it: drift in standby, monitor moves, rails, ramps.
//   divider /N (SYNC holds it; first FCLK rise N CK rises after SYNC), /8
//   prescaler (RSTB holds it), tri-state PFD with an ideal arbiter and latch,
//   retimer on FCLK's falling edge (RUP, RDN, SGN).
// Scenarios (+scn=): cold, relock, drift, nwrite, cvwake, rail_hi, rail_lo,
//   stale_psc, stale_fclk, ackto, monitor, open_quiet, walk (locked on a
//   preset near a walk threshold, fs ramps across a band edge: +down walks
//   down, else up; F9, F19), ckstop (the ring stalls
//   2 us while locked and restarts on a random phase: F8), preset (a host code
//   preset written in restart: no search, F20). +N= sets N.
// Checks (each failure prints "FAIL" and counts): lock reached within the
// limit and the phase error within +-100 ps from lock to the end; every DCR
// input changes only on a PSC rising edge (R4); the band never steps 15 <-> 0
// (R6); lock low through standby (R8) and the enable order; the scenario's own
// figures. Last line: "RESULT PASS" or "RESULT FAIL n".
module tb_loop;
  // ------------------------------------------------------------ DUT
  logic        ref_clk = 1'b0, ck = 1'b0, fclk = 1'b0, psc = 1'b0;
  logic        bbup = 1'b0, rup = 1'b0, rdn = 1'b0, sgn = 1'b0;
  logic        rst_n = 1'b1, stby = 1'b0;   // falls at 1 ns: a reset edge
  logic [3:0]  paddr = '0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [15:0] pwdata = '0, prdata;
  logic        lock, irq, dcr_en, run, psc_rstb, pfd_rstb, sync;
  logic [4:0]  n;
  logic [14:0] band_t, fine_t;
  logic [15:0] band_v;
  logic [3:0]  fine_b;
  logic        dith;
  logic [11:0] prop;

  secal_logic dut (.*);

  int errors = 0;
  task automatic fail(input string s);
    $display("FAIL %0.3f us: %s", $realtime / 1000.0, s);
    errors++;
  endtask

  // ------------------------------------------------------------ REF 50 MHz
  always #10 ref_clk = ~ref_clk;

  // ------------------------------------------------------------ DCO
  real fs = 1.0;                 // frequency scale
  bit  psc_stuck = 0, fclk_stuck = 0, ck_stop = 0;   // ck_stop: the ring stalls (no CK edge)
  localparam real KA = 0.00214, KC = 154.0, RHO = 0.977;
  function automatic real shape(input real u);
    return $exp(KA * KC * u / (KC + u));
  endfunction
  function automatic real f_of(input int b, input real v, input real u);
    real t0, t15;
    t0  = 1.0 / 440.0;
    t15 = 1.0 / (950.0 / shape(255.0));
    if (b >= 15) v = 0.0;                        // band 15: every capacitor off
    return fs / (t0 + (t15 - t0) / 15.0 * (real'(b) + (b == 14 ? 1.0 : RHO) * v / 16.0)) * shape(u);
  endfunction
  function automatic real f_mhz();
    real u;
    u = real'(16 * $countones(fine_t) + fine_b + dith) + (bbup ? real'(prop) / 16.0 : 0.0);
    return f_of($countones(band_t), real'($countones(band_v)), u);
  endfunction

  initial begin
    real t_next, t;
    forever begin
      wait (run === 1'b1 && dcr_en === 1'b1);
      t = $realtime;
      t_next = t + 0.2;
      #(0.2);
      while (run === 1'b1 && dcr_en === 1'b1) begin
        if (!ck_stop) ck = ~ck;
        t_next += 500.0 / f_mhz();
        t = $realtime;
        #(t_next - t);
      end
      ck = 1'b0;
    end
  end

  // ------------------------------------------------------------ divider, prescaler
  int dc = 0, nl = 16, pc = 0;
  always @(posedge ck or negedge sync)
    if (!sync) begin dc = 0; nl = n; fclk = 1'b0; end
    else if (!fclk_stuck) begin
      if (dc + 1 == nl) begin dc = 0; nl = n; fclk = 1'b1; end
      else begin dc++; if (dc == nl / 2) fclk = 1'b0; end
    end
  always @(posedge ck or negedge psc_rstb)
    if (!psc_rstb) begin pc = 0; psc = 1'b0; end
    else if (!psc_stuck) begin pc = (pc + 1) % 8; psc = (pc >= 4); end

  // ------------------------------------------------------------ detector
  // tri-state PFD: the first of a REF/FB pair wins (ideal arbiter); the
  // latch holds BBUP to the opposite decision; the retimer stretches the
  // pulses to FCLK's fall and samples there.
  logic up = 1'b0, dn = 1'b0, up_s = 1'b0, dn_s = 1'b0;
  real  t_ref_last = 0.0, pe_ps = 0.0;
  always @(posedge ref_clk) begin
    t_ref_last = $realtime;
    if (!pfd_rstb) ;
    else if (dn) begin dn = 1'b0; bbup = 1'b0; dn_s = 1'b1; end
    else up = 1'b1;
  end
  always @(posedge fclk) begin
    // phase error of this FB edge against the nearest REF rise (ps, FB late > 0)
    pe_ps = 1000.0 * ($realtime - t_ref_last);
    if (pe_ps > 10000.0) pe_ps -= 20000.0;
    if (!pfd_rstb) ;
    else if (up) begin up = 1'b0; bbup = 1'b1; up_s = 1'b1; end
    else dn = 1'b1;
  end
  always @(negedge pfd_rstb) begin up = 1'b0; dn = 1'b0; end
  always @(negedge fclk) begin
    sgn <= bbup;
    rup <= up_s & bbup;
    rdn <= dn_s & !bbup;
    up_s = 1'b0; dn_s = 1'b0;
  end

  // ------------------------------------------------------------ checks
  bit searched = 0;
  always @(dut.state) if (dut.state == 4'd1 && $realtime > 0.0) searched = 1;
  // R4: every DCR input changes on a PSC rising edge
  real t_psc = -1.0;
  always @(posedge psc) t_psc = $realtime;
  always @(band_t or band_v or fine_t or fine_b or prop or dith)
    if ($realtime > 0.0 && $realtime != t_psc && rst_n) fail("DCR input changed off a PSC edge");
  // R6: the band never wraps
  int band_d = 8;
  int v_d = 0, n_sub = 0, n_swap = 0;
  always @(band_t or band_v) begin
    #0; #0;
    if ((band_d == 15 && $countones(band_t) == 0) || (band_d == 0 && $countones(band_t) == 15))
      fail("band wrapped");
    band_d = $countones(band_t);
    v_d = (band_d == 15) ? 0 : $countones(band_v);
  end
  // the vernier: a thermometer, v <= 16; the band and v move as the walk says
  // (one sub-step, or a swap (b, 16) <-> (b + 1, 0)) once locked
  always @(band_v) if (rst_n) begin
    if (((band_v + 16'd1) & band_v) != 16'd0) fail($sformatf("BAND_V not a thermometer: %h", band_v));
  end
  always @(band_t or band_v) if (rst_n && lock) begin
    int b, v;
    #0;
    // positions 16 b + v (band 15 is 240 whatever BAND_V reads): a sub-step moves one, a swap none
    b = $countones(band_t); v = (b == 15) ? 0 : $countones(band_v);
    if (16 * b + v == 16 * band_d + v_d + 1 || 16 * b + v == 16 * band_d + v_d - 1) n_sub++;
    else if (16 * b + v == 16 * band_d + v_d && b != band_d) n_swap++;
    else if (b != band_d || v != v_d) fail($sformatf("band move while locked (%0d, %0d) -> (%0d, %0d) is no walk step",
                                                     band_d, v_d, b, v));
  end
  // locked: phase error within +-100 ps while lock is up (after the first FB
  // edge following the rise)
  bit  check_pe = 0;
  real pe_max = 0.0;
  int  lock_rises = 0;
  always @(posedge lock) lock_rises++;
  always @(posedge fclk) if (lock && check_pe) begin
    if ((pe_ps < 0 ? -pe_ps : pe_ps) > pe_max) pe_max = (pe_ps < 0 ? -pe_ps : pe_ps);
  end
  // R8: lock low in standby
  always @(posedge lock) if (!run || !dcr_en || !sync) fail("lock rose while the loop is stopped");

  // +trace: each sequencer state, lock and band/v change with I and the gain (debug)
  bit trace = 0;
  initial trace = $test$plusargs("trace");
  always @(dut.state or lock or band_t or band_v) if (trace)
    $display("trace %0.3f us st=%0d lock=%b band=%0d v=%0d I=%0.3f g=%0d pe=%0.1f", $realtime / 1000.0, dut.state, lock,
             $countones(band_t), $countones(band_v), real'(dut.w_f) / 65536.0, dut.g, pe_ps);

  always @(posedge fclk) if (trace && (dut.xfer_done || dut.xfer_start || dut.pi_adj))
    $display("tracex %0.3f us done=%b start=%b k=%0d adj=%b I=%0.4f g=%0d pe=%0.1f", $realtime / 1000.0, dut.xfer_done,
             dut.xfer_start, dut.xfer_k, dut.pi_adj, real'(dut.w_f) / 65536.0, dut.g, pe_ps);

  always @(posedge fclk) if (trace && dut.u_seq.wk_busy && dut.u_seq.wk_n >= 2 && !dut.u_seq.xs_wait && dut.u_seq.run_f)
    $display("learn %0.3f us kind=%0d I=%0.4f ref=%0.4f", $realtime / 1000.0, dut.u_seq.wk_k, real'(dut.w_f) / 65536.0,
             real'(dut.u_seq.wk_ref) / 256.0);
  always @(posedge fclk) if (trace && dut.pi_adj)
    $display("move %0.3f us adj=%0.4f g_ls=%0d", $realtime / 1000.0, real'(dut.pi_adj_val) / 256.0, dut.u_seq.g_ls);
  always @(posedge fclk) if (trace && lock && check_pe && (pe_ps > 80.0 || pe_ps < -80.0))
    $display("pe80 %0.3f us pe=%0.1f band=%0d v=%0d I=%0.4f g=%0d", $realtime / 1000.0, pe_ps, $countones(band_t),
             $countones(band_v), real'(dut.w_f) / 65536.0, dut.g);
  real tr_from = 1.0e9;
  initial void'($value$plusargs("trace_from=%f", tr_from));
  always @(posedge fclk) if ($realtime / 1000.0 >= tr_from && $realtime / 1000.0 < tr_from + 1.0)
    $display("cyc %0.3f us sgn=%b I=%0.4f g=%0d pe=%0.1f band=%0d v=%0d F=%0d prop=%0d", $realtime / 1000.0, sgn,
             real'(dut.w_f) / 65536.0, dut.g, pe_ps, $countones(band_t), $countones(band_v), 16 * $countones(fine_t) + fine_b, prop);

  // ------------------------------------------------------------ host port
  task automatic apb_write(input logic [3:0] a, input logic [15:0] d);
    @(posedge ref_clk); #1;
    paddr = a; pwdata = d; pwrite = 1'b1; psel = 1'b1; penable = 1'b0;
    @(posedge ref_clk); #1;
    penable = 1'b1;
    @(posedge ref_clk); #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask
  task automatic apb_read(input logic [3:0] a, output logic [15:0] d);
    @(posedge ref_clk); #1;
    paddr = a; pwrite = 1'b0; psel = 1'b1; penable = 1'b0;
    @(posedge ref_clk); #1;
    penable = 1'b1; #1;
    d = prdata;
    @(posedge ref_clk); #1;
    psel = 1'b0; penable = 1'b0;
  endtask

  // wait for lock, at most lim_us; returns the time from t0, or -1
  task automatic wait_lock(input real t0, input real lim_us, output real t_us);
    real tl;
    tl = t0 + lim_us * 1000.0;
    while (!lock && $realtime < tl) #20;
    if (!lock) t_us = -1.0;
    else begin
      t_us = ($realtime - t0) / 1000.0;
      check_pe = 1; pe_max = 0.0;
    end
  endtask

  // hold: lock must stay up and the phase error within +-100 ps
  task automatic hold_lock(input real us, input string what);
    int r0;
    r0 = lock_rises;
    repeat (int'(us * 50.0)) begin
      @(posedge ref_clk);
      if (!lock) begin fail({what, ": lock fell"}); break; end
    end
    if (pe_max > 100.0) fail($sformatf("%s: phase error %0.1f ps > 100 ps while locked", what, pe_max));
  endtask

  // standby order: every enable edge in the right order (R8)
  string order = "";
  always @(dcr_en)   order = {order, dcr_en   ? "E" : "e"};
  always @(run)      order = {order, run      ? "R" : "r"};
  always @(psc_rstb) order = {order, psc_rstb ? "P" : "p"};
  always @(sync)     order = {order, sync     ? "S" : "s"};
  always @(pfd_rstb) order = {order, pfd_rstb ? "F" : "f"};

  // ------------------------------------------------------------ scenarios
  string scn;
  int    nn;
  real   t_us, t0;
  logic [15:0] d;

  // the fine code that gives f_t in band b (v = 0): the inverse of the shape
  function automatic real u_for(input int b, input real f_t);
    real x;
    x = $ln(f_t / f_of(b, 0.0, 0.0));
    return KC * x / (KA * KC - x);
  endfunction

  task automatic standby(input real us, input real drift_ppm);
    int cnt;
    order = "";
    stby = 1'b1;
    @(posedge ref_clk); @(posedge ref_clk);
    if (lock) fail("lock high after the standby request");
    fs = fs * (1.0 + 1.0e-6 * drift_ppm);
    cnt = int'(us * 50.0);
    repeat (cnt) begin
      @(posedge ref_clk);
      if (lock) fail("lock high in standby");
    end
    if (order != "sfpre" && order != "fspre") fail({"standby entry order: ", order});
    order = "";
    check_pe = 0;
    stby = 1'b0; t0 = $realtime;
  endtask

  initial begin
    if (!$value$plusargs("scn=%s", scn)) scn = "cold";
    if (!$value$plusargs("N=%d", nn)) nn = 16;
    $display("scenario = %s N = %0d", scn, nn);
    #1 rst_n = 1'b0;
    #100;
    if (scn == "rail_hi") fs = 0.60;        // band 15, full fine: 570 MHz < 16 x 50
    if (scn == "rail_lo") fs = 2.10;        // band 0, fine 0: 924 MHz > 10 x 50... (N = 10)
    // cold start: the standby pin holds wake off while N is written (seq is
    // not running: the write waits out its restart handshake), then falls
    stby = 1'b1;
    rst_n = 1'b1;
    if (nn != 16) apb_write(4'h1, 16'(nn));
    repeat (40) @(posedge ref_clk);
    if (n != 5'(nn)) fail("N not taken");
    order = "";
    stby = 1'b0;
    t0 = $realtime;

      if (scn == "cold") begin
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after cold start"); else $display("lock_us = %0.3f", t_us);
        hold_lock(3.0, "cold");
        apb_read(4'h9, d);
        if (d != 0) fail($sformatf("flags raised in a locked run: %h", d));
        // enables in order, then the divider's resync after the search (SYNC
        // and PFD RSTB low for one REF cycle, up on one REF edge)
        if (order != "ERPSFsfSF" && order != "ERPFSfsFS" && order != "ERPSFsfFS" &&
            order != "ERPFSfsSF" && order != "ERPSFfsSF" && order != "ERPSFfsFS" &&
            order != "ERPFSsfSF" && order != "ERPFSsfFS")
          fail({"cold start order: ", order});
      end
      else if (scn == "relock" || scn == "drift") begin
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after cold start");
        hold_lock(2.0, "before standby");
        standby(5.0, scn == "drift" ? 15000.0 : 0.0);   // drift: +1.5 % in standby
        wait_lock(t0, 10.0, t_us);
        if (t_us < 0) fail("no relock after standby");
        else $display("relock_us = %0.3f", t_us);
        if (order != "ERPSF" && order != "ERPFS") fail({"wake order: ", order});
        apb_read(4'h8, d);
        hold_lock(3.0, "after relock");
        apb_read(4'h9, d);
        if (d != 0) fail($sformatf("flags raised in a locked run: %h", d));
      end
      else if (scn == "nwrite") begin                           // R11: a write of N while locked
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after cold start");
        hold_lock(1.0, "before N");
        apb_write(4'h1, 16'd10);
        t0 = $realtime;
        repeat (4) @(posedge ref_clk);
        if (lock) fail("lock high after a write of N");
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no relock after a write of N");
        else $display("nwrite_relock_us = %0.3f", t_us);
        if (n != 5'd10) fail("N not 10 after the relock");
        hold_lock(3.0, "after N");
      end
      else if (scn == "cvwake") begin                           // case 3: codes invalid on wake: search
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after cold start");
        stby = 1'b1;
        repeat (100) @(posedge ref_clk);
        apb_write(4'h0, 16'h0002);              // restart in standby clears codes valid
        apb_write(4'h0, 16'h0000);
        apb_read(4'h8, d);
        if (d[6]) fail("codes valid after a restart");
        fs = 0.95;                               // the ring moved 5 %: only a search finds it
        repeat (100) @(posedge ref_clk);
        stby = 1'b0; t0 = $realtime;
        wait (dut.state == 4'd1 || $realtime > t0 + 2000.0);
        if (dut.state != 4'd1) fail("no search on wake with codes invalid");
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after the wake search");
        else $display("cv_wake_lock_us = %0.3f", t_us);
        hold_lock(2.0, "after wake search");
      end
      else if (scn == "rail_hi" || scn == "rail_lo") begin               // R6: fine driven to a rail at band 15 / 0
        repeat (int'(30.0 * 50)) @(posedge ref_clk);
        apb_read(4'h9, d);
        if (!d[4]) fail("search flag not raised (target outside the bands)");
        if (!d[3]) fail("rail flag not raised");
        apb_read(4'hA, d);
        if (scn == "rail_hi" && d[11:8] != 4'd15) fail($sformatf("band %0d, not parked at 15", d[11:8]));
        if (scn == "rail_lo" && d[11:8] != 4'd0)  fail($sformatf("band %0d, not parked at 0", d[11:8]));
        if (scn == "rail_hi" && d[7:0] < 8'd240) fail($sformatf("fine %0d not at the top rail", d[7:0]));
        if (scn == "rail_lo" && d[7:0] > 8'd15)  fail($sformatf("fine %0d not at the bottom rail", d[7:0]));
        $display("rail band = %0d fine = %0d", d[11:8], d[7:0]);
      end
      else if (scn == "stale_psc" || scn == "stale_fclk") begin          // case 2
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after cold start");
        hold_lock(1.0, "before the fault");
        if (scn == "stale_psc") psc_stuck = 1; else fclk_stuck = 1;
        t0 = $realtime;
        while (lock && $realtime < t0 + 20.0 * 600) @(posedge ref_clk);
        if (lock) fail("lock still high with a stopped clock");
        else $display("fault_to_lock_low_cycles = %0d", int'(($realtime - t0) / 20.0));
        // the loop may lose lock by itself first (a stopped PSC freezes the
        // code and DITH); the watchdog's stale clock flag (FLAGS[7]) follows
        // within a window (a missing count) or HB_TO cycles (no heartbeat)
        apb_read(4'h9, d);
        while (!d[7] && $realtime < t0 + 20.0 * 600) apb_read(4'h9, d);
        if (!d[7]) fail("stale clock flag not raised");
        else $display("fault_to_flag_cycles = %0d", int'(($realtime - t0) / 20.0));
      end
      else if (scn == "ackto") begin                            // case 2: seq never acknowledges
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after cold start");
        fclk_stuck = 1;                         // FCLK stops: seq cannot answer
        repeat (40) @(posedge ref_clk);
        stby = 1'b1;
        t0 = $realtime;
        wait (dcr_en == 1'b0 || $realtime > t0 + 20.0 * 200);
        if (dcr_en) fail("standby entry did not go on without the acknowledge");
        else $display("ack_timeout_cycles = %0d", int'(($realtime - t0) / 20.0));
        apb_read(4'h9, d);
        if (!d[5]) fail("standby time-out flag not raised");
        apb_read(4'h8, d);
        if (d[6]) fail("codes still valid after the time-out");
        fclk_stuck = 0; stby = 1'b0; t0 = $realtime;
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after the time-out wake");
      end
      else if (scn == "monitor") begin                          // 1 % move, filter held: flag within 512 cycles
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after cold start");
        hold_lock(12.0, "before the move");     // armed after one full window
        apb_read(4'h9, d);
        if (d != 0) fail($sformatf("flags before the move: %h", d));
        check_pe = 0;                           // the move makes the phase run away
        $display("pe_max_ps = %0.1f", pe_max);
        apb_write(4'h0, 16'h0004);              // open loop: filter held
        if ($test$plusargs("down")) fs = fs * 0.99; else fs = fs * 1.01;
        t0 = $realtime;
        d = 0;
        while (!d[0] && $realtime < t0 + 20.0 * 2000) apb_read(4'h9, d);
        if (!d[0]) fail("no frequency flag after a 1 % move");
        else begin
          $display("monitor_flag_cycles = %0d", int'(($realtime - t0) / 20.0));
          if (($realtime - t0) / 20.0 > 512.0 + 4) fail("frequency flag later than 512 cycles");
        end
      end
      else if (scn == "walk") begin                             // F9, F19: the vernier walk
        int  pb, s0, w0;
        real u, pct, rus, fs0, uf;
        bit  dn;
        dn = $test$plusargs("down");
        if (!$value$plusargs("ramp_pct=%f", pct)) pct = dn ? 7.0 : -7.0;
        if (!$value$plusargs("ramp_us=%f", rus)) rus = 120.0;
        // a preset near the threshold the ramp walks from: the fine code ~48 (down) or
        // ~208 (up); down starts with the swap (band - 1, v = 16), up walks v to 16 first
        uf = dn ? 48.0 : 208.0;
        pb = 8;
        for (int b = 0; b < 16; b++) begin
          u = u_for(b, real'(nn) * 50.0);
          if ((u - uf) * (u - uf) < (u_for(pb, real'(nn) * 50.0) - uf) * (u_for(pb, real'(nn) * 50.0) - uf)) pb = b;
        end
        u = u_for(pb, real'(nn) * 50.0);
        $display("walk preset band = %0d fine = %0d", pb, int'(u));
        // a cold lock first: the search measures the band step the walk starts from
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after cold start");
        hold_lock(1.0, "cold");
        stby = 1'b1;
        repeat (100) @(posedge ref_clk);
        apb_write(4'h0, 16'h0002);
        apb_write(4'hA, 16'(pb * 256 + int'(u)));
        stby = 1'b0;
        repeat (40) @(posedge ref_clk);
        apb_write(4'h0, 16'h0000);
        t0 = $realtime;
        wait_lock(t0, 10.0, t_us);
        if (t_us < 0) fail("no lock from the preset");
        hold_lock(3.0, "before the ramp");
        apb_read(4'h9, d);
        if (d != 0) fail($sformatf("flags before the ramp: %h", d));
        s0 = n_sub; w0 = n_swap;
        // the ramp, one step a REF cycle, lock held throughout
        fs0 = fs;
        for (int i = 1; i <= int'(rus * 50.0); i++) begin
          fs = fs0 * (1.0 + 0.01 * pct * real'(i) / (rus * 50.0));
          @(posedge ref_clk);
          if (!lock) begin fail("walk: lock fell during the ramp"); break; end
        end
        hold_lock(5.0, "after the ramp");
        apb_read(4'hE, d);
        $display("walk sub_steps = %0d swaps = %0d band_v = %0d (status %0d) band = %0d", n_sub - s0, n_swap - w0,
                 $countones(band_v), d[12:8], $countones(band_t));
        if (d[12:8] != 5'($countones(band_v))) fail("status v is not the vernier's");
        if (n_swap - w0 < 1) fail("walk: no swap across the band edge");
        if (n_sub - s0 < 4) fail("walk: fewer than 4 sub-steps");
        apb_read(4'h9, d);
        if (d != 0) fail($sformatf("flags raised by the walk: %h", d));
      end
      else if (scn == "ckstop") begin                           // F8: a stalled ring restarts
        wait_lock(t0, 30.0, t_us);
        if (t_us < 0) fail("no lock after cold start");
        hold_lock(1.0, "before the stop");
        ck_stop = 1; t0 = $realtime;
        while (lock && $realtime < t0 + 20.0 * 200) @(posedge ref_clk);
        if (lock) fail("lock still high with the ring stalled");
        else $display("stop_to_lock_low_cycles = %0d", int'(($realtime - t0) / 20.0));
        repeat (100) @(posedge ref_clk);
        searched = 0;
        ck_stop = 0; t0 = $realtime; check_pe = 0;
        // lock stays low until a fresh lock: a lock that rises must hold the phase
        lock_rises = 0;
        while (!lock && $realtime < t0 + 30000.0) @(posedge ref_clk);
        if (!lock) fail("no fresh lock after the ring restarted");
        else $display("restart_to_lock_us = %0.3f", ($realtime - t0) / 1000.0);
        if (lock && !searched) fail("lock came back without the forced reacquisition (search)");
        check_pe = 1; pe_max = 0.0;
        hold_lock(3.0, "after the restart");
        if (pe_max > 100.0) fail($sformatf("lock came back on a wrong phase: %0.1f ps", pe_max));
        apb_read(4'h9, d);
        if (!d[7]) fail("stale clock flag not raised");
      end
      else if (scn == "preset") begin                           // F20: host preset in restart
        int  pb;
        real f0, u;
        // the code for N x 50 MHz from this DCO's equation: the band whose fine code is mid-range
        pb = 8;
        for (int b = 0; b < 16; b++) begin
          u = u_for(b, real'(nn) * 50.0);
          if (u >= 64.0 && u <= 192.0) pb = b;
        end
        u = u_for(pb, real'(nn) * 50.0);
        stby = 1'b1;
        repeat (100) @(posedge ref_clk);
        apb_write(4'h0, 16'h0002);               // restart held: codes valid cleared
        apb_write(4'hA, 16'(pb * 256 + int'(u)));
        apb_read(4'h8, d);
        if (!d[6]) fail("codes not valid after the preset");
        stby = 1'b0;
        repeat (40) @(posedge ref_clk);          // the ring runs, the sequencer held in restart
        searched = 0;
        apb_write(4'h0, 16'h0000);
        t0 = $realtime;
        wait_lock(t0, 10.0, t_us);
        if (t_us < 0) fail("no lock from the preset");
        else $display("preset_lock_us = %0.3f", t_us);
        if (searched) fail("the search ran with a preset");
        apb_read(4'hA, d);
        $display("preset band = %0d fine = %0d, locked band = %0d fine = %0d", pb, int'(u), d[11:8], d[7:0]);
        hold_lock(2.0, "after the preset lock");
      end
      else fail({"unknown scenario ", scn});

    $display("pe_max_ps = %0.1f", pe_max);
    if (errors == 0) $display("RESULT PASS");
    else $display("RESULT FAIL %0d", errors);
    $finish;
  end

  // cycle-count limit: 100 us of REF (+limit_us= more for the walk)
  initial begin
    real lim;
    if (!$value$plusargs("limit_us=%f", lim)) lim = 100.0;
    repeat (5000 + int'(50.0 * lim)) @(posedge ref_clk);
    $display("FAIL time-out (cycle count)");
    $display("RESULT FAIL time-out");
    $finish;
  end
endmodule
