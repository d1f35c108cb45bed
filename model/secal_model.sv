// SECAL model harness: the analog models around the real loop logic.
//
//   REF (50 MHz) -> secal_det <- FCLK <- secal_div <- CK <- secal_osc <- DCR code
//                                                     CK -> secal_psc -> PSC
//   secal_logic (rtl/, the real RTL) closes the loop; the host port is driven by
//   tasks. Each run is one scenario chosen by plusargs; results print as
//   "name = number" for model/run.py.
//
// Plusargs: +scenario=cold|relock|monitor|record|fstep|ramp  +N=10..16  +seed=S
//   +ramp_pct=P +ramp_us=R (ramp: locked, the oscillator moves by P % linearly over R
//   us, a supply or temperature drift; +ramp_fine=F first presets the code (host, in
//   restart) to the band whose fine code F gives N x 50 MHz, after the cold lock, so
//   that the walk starts near a rail: F19; +ramp_fault marks the ramp as a fault, for
//   the rates of the fastest-drift search that the loop may not follow)
//   +fstep_pct=P (fstep: locked, the oscillator steps by P % in closed loop)
//   +osc_table=FILE +osc_jit_ps= +osc_rw_fs= +det_offset_ps= +det_meta_ps=
//   +start_ns=D (RUN rise to the ring's first CK rise: its phase against REF)
//   +hold_us=H (how long lock must hold with the phase error in +-100 ps before a
//   scenario goes on, default 3) +limit_us=L (give up on a lock after L, default 40)
//   +judge_us=J (a locked figure is judged to the end of its run, which goes on at least
//   J after the lock pin rose, or after a ramp ended; default 20)
//   +stby_us=S (standby length, default 5) +stby_drift_pct=D (the oscillator
//   moves by D % in the middle of the standby: second review, case 1)
//   +relock_span_us=R (the relock run's length after the wake, default 30: relock_us is
//   the last lock rise from which the phase held to the end)  +mon_dir=+1|-1 (monitor move: REF
//   cycles from the move to the frequency flag) +mon_delay=K (REF cycles added
//   before the move, to place it at each phase of the monitor's windows)
//   +rec_us=R +rec_file=F (record CK rises for R us once locked)
//   +wr=AHHHH (one register write after N: address A, data HHHH, hex)
//   +wr_lock=AHHHH (one register write once locked, then hold_us more)
//   +pm_ps=A +pm_mhz=F (sinusoidal reference phase modulation once locked,
//   FCLK and REF rises recorded to rec_file)
//
// Locked (specification): lock up, and from then to the end of the run the
// divider's phase error against REF within +-100 ps.
//
// Assertions (each violation prints "ASSERT" and counts into assert_errors):
//   codes in range (thermometer band and fine words, u <= 320, N in 10..16),
//   the band never wraps (no 15 <-> 0 step), every DCR input changes on a PSC
//   rising edge (in the same time step), lock low through standby and while
//   the ring is stopped.
`timescale 1ns/1ps
module secal_model;
  // ---------------------------------------------------------------------------
  // Register map of rtl/secal_logic.sv (word addresses). Overridable by defines.
`ifndef SECAL_A_CTRL
  `define SECAL_A_CTRL   4'h0
`endif
`ifndef SECAL_A_N
  `define SECAL_A_N      4'h1
`endif
`ifndef SECAL_A_FLAGS
  `define SECAL_A_FLAGS  4'h9
`endif
`ifndef SECAL_A_FINE
  `define SECAL_A_FINE   4'hA            // [14:12] search windows used, [11:8] band, [7:0] fine
`endif
`ifndef SECAL_A_STATUS
  `define SECAL_A_STATUS 4'h8            // [7] monitor armed
`endif
`ifndef SECAL_A_IRQEN
  `define SECAL_A_IRQEN  4'h7
`endif
`ifndef SECAL_CTRL_STBY
  `define SECAL_CTRL_STBY     16'h0001
`endif
`ifndef SECAL_CTRL_RESTART
  `define SECAL_CTRL_RESTART  16'h0002
`endif
`ifndef SECAL_CTRL_OPEN
  `define SECAL_CTRL_OPEN     16'h0004
`endif
`ifndef SECAL_FLAG_MON
  `define SECAL_FLAG_MON      16'h00c7   // monitor flags: frequency, phase, gain, lock lost, stale clock
`endif
`ifndef SECAL_FLAG_FREQ
  `define SECAL_FLAG_FREQ     16'h0001
`endif
`ifndef SECAL_FLAG_ALL
  `define SECAL_FLAG_ALL      16'h00ff
`endif

  localparam real TREF = 20.0;              // ns, 50 MHz

  // $realtime read through a variable: Verilator 5.046 evaluates
  // 1.0e3*$realtime in integer time units (1000 for 1.235 ns).
  function automatic real now();
    real t;
    t = $realtime;
    return t;
  endfunction

  // ---------------------------------------------------------------------------
  // Nets.
  logic        ref_clk = 1'b0, ck, fclk, psc, bbup, rup, rdn, sgn;
  logic        rst_n, stby = 1'b0;            // rst_n: x, then a falling edge at 1 ns
  logic [3:0]  paddr = 4'h0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [15:0] pwdata = 16'h0, prdata;
  logic        lock, irq, dcr_en, run, psc_rstb, pfd_rstb, sync;
  logic [4:0]  n;
  logic [14:0] band_t, fine_t;
  logic [15:0] band_v;
  logic [3:0]  fine_b;
  logic        dith;
  logic [11:0] prop;

  secal_logic dut (
    .ref_clk(ref_clk), .fclk(fclk), .psc(psc), .sgn(sgn), .rup(rup), .rdn(rdn),
    .rst_n(rst_n), .stby(stby),
    .paddr(paddr), .psel(psel), .penable(penable), .pwrite(pwrite),
    .pwdata(pwdata), .prdata(prdata),
    .lock(lock), .irq(irq),
    .dcr_en(dcr_en), .run(run), .psc_rstb(psc_rstb), .pfd_rstb(pfd_rstb), .sync(sync),
    .n(n), .band_t(band_t), .band_v(band_v), .fine_t(fine_t), .fine_b(fine_b), .dith(dith), .prop(prop)
  );

  secal_osc osc (
    .dcr_en(dcr_en), .run(run), .band_t(band_t), .band_v(band_v), .fine_t(fine_t), .fine_b(fine_b),
    .dith(dith), .prop(prop), .bbup(bbup), .ck(ck)
  );

  secal_div div (.ck(ck), .n(n), .sync(sync), .fclk(fclk));
  secal_psc pre (.ck(ck), .rstb(psc_rstb), .psc(psc));
  secal_det det (.ref_clk(ref_clk), .fclk(fclk), .rstb(pfd_rstb),
                 .bbup(bbup), .rup(rup), .rdn(rdn), .sgn(sgn));

  // ---------------------------------------------------------------------------
  // Reference: ideal grid k*TREF, plus sinusoidal phase modulation when pm_on.
  real    pm_ps = 0.0, pm_mhz = 1.0, pm_t0 = 0.0;
  logic   pm_on = 1'b0;
  longint ref_k = 0;
  real    t_ref_ideal;

`ifndef SECAL_STEP
  initial begin
    real t;
    forever begin
      t_ref_ideal = TREF * real'(ref_k + 1);
      t = t_ref_ideal;
      if (pm_on)
        t += 1.0e-3 * pm_ps * $sin(6.283185307179586e-3 * pm_mhz * (t_ref_ideal - pm_t0));
      #(t - now());
      ref_clk = 1'b1;
      ref_k++;
      #(TREF / 2.0);
      ref_clk = 1'b0;
    end
  end
`endif

  // ---------------------------------------------------------------------------
  // Host port tasks (APB on REF, access phase one cycle, no wait states).
  task automatic apb_write(input logic [3:0] a, input logic [15:0] d);
    @(posedge ref_clk); #1;
    psel = 1'b1; pwrite = 1'b1; penable = 1'b0; paddr = a; pwdata = d;
    @(posedge ref_clk); #1;
    penable = 1'b1;
    @(posedge ref_clk); #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] a, output logic [15:0] d);
    @(posedge ref_clk); #1;
    psel = 1'b1; pwrite = 1'b0; penable = 1'b0; paddr = a;
    @(posedge ref_clk); #1;
    penable = 1'b1;
    @(posedge ref_clk);
    d = prdata;
    #1;
    psel = 1'b0; penable = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Phase error of FCLK against REF at each comparison (ps, FB late > 0).
  real    t_ref_last = -1.0e9, t_fb_pend = 0.0;
  logic   fb_pend = 1'b0;
  real    pe_ps = 0.0;
  longint n_cmp = 0;

  // Lock bookkeeping.
  logic   lk_ok = 1'b0;          // lock up since lk_t and |pe| <= 100 ps since then
  real    lk_t = 0.0;            // time of the last lock rise
  real    pe_max_after = 0.0;    // largest |pe| while lk_ok
  int     lock_rises = 0;

  // phase error statistics while recording (sigma_e of R9) and the gain word
  real    pe_s1 = 0.0, pe_s2 = 0.0, g_s1 = 0.0;
  longint pe_n = 0;
  logic   pe_acc = 1'b0;
  task automatic phase_sample(input real e);
    pe_ps = e;
    n_cmp++;
    if (pe_acc) begin
      pe_s1 += e; pe_s2 += e * e; pe_n++;
      g_s1 += real'(dut.g) / 32768.0;
    end
    if (lk_ok) begin
      if ((e < 0 ? -e : e) > pe_max_after) pe_max_after = (e < 0 ? -e : e);
      if (e > 100.0 || e < -100.0) lk_ok = 1'b0;
    end
  endtask

  always @(posedge ref_clk) begin
    t_ref_last = now();
    if (fb_pend) begin
      fb_pend = 1'b0;
      phase_sample(1.0e3 * (t_fb_pend - t_ref_last));
    end
  end
  always @(posedge fclk) begin
    if (now() - t_ref_last <= TREF / 2.0) phase_sample(1.0e3 * (now() - t_ref_last));
    else begin
      fb_pend = 1'b1;
      t_fb_pend = now();
    end
  end
  always @(negedge sync) fb_pend = 1'b0;

  always @(posedge lock) begin
    lk_ok = 1'b1;
    lk_t = now();
    pe_max_after = 0.0;
    lock_rises++;
  end
  always @(negedge lock) lk_ok = 1'b0;

  // Wait until lock has held hold_us with the phase error in range; returns the
  // lock-rise time, or -1 when limit_us passes first (measured from t_from).
  task automatic wait_locked(input real t_from, input real hold_us, input real limit_us,
                             output real t_lock);
    int seen;
    t_lock = -1.0;
    seen = lock_rises;
    forever begin
      @(posedge ref_clk);
      if (lock_rises != seen) begin
        // flags from acquisition are not the monitor's false flags: clear them
        seen = lock_rises;
        apb_write(`SECAL_A_FLAGS, `SECAL_FLAG_ALL);
      end
      if (lk_ok && (now() - lk_t) >= 1.0e3 * hold_us) begin
        t_lock = lk_t;
        return;
      end
      if (now() - t_from > 1.0e3 * limit_us) return;
    end
  endtask

  // A lock judged to the end: the last lock rise from which the phase held within
  // +-100 ps for judge_us, the run going on that long after it (a walk, the
  // transfers and the gain's descent act within it); -1 when none does by
  // limit_us from t_from.
  real judge_us = 20.0;
  task automatic judge_locked(input real t_from, input real hold_us, input real limit_us,
                              output real t_lock);
    t_lock = -1.0;
    forever begin
      wait_locked(t_from, hold_us, limit_us, t_lock);
      if (t_lock < 0.0) return;
      while (lk_ok && now() - lk_t < 1.0e3 * judge_us) @(posedge ref_clk);
      if (lk_ok) begin
        t_lock = lk_t;
        return;
      end
      t_lock = -1.0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Assertions.
  int assert_errors = 0;
  task automatic fail(input string what);
    assert_errors++;
    if (assert_errors <= 20) $display("ASSERT %0.3f ns: %s", now(), what);
  endtask

  function automatic logic is_thermo(input logic [14:0] v);
    return ((v + 15'd1) & v) == 15'd0;    // ones packed from bit 0
  endfunction

  // codes in range, band never wraps
  int band_prev = -1;
  always @(band_t or band_v or fine_t or fine_b or dith or prop or bbup) begin
    #0;
    if (rst_n === 1'b1) begin
      if (!is_thermo(band_t)) fail($sformatf("BAND_T not thermometer: %h", band_t));
      if (((band_v + 16'd1) & band_v) != 16'd0) fail($sformatf("BAND_V not thermometer: %h", band_v));
      if (!is_thermo(fine_t)) fail($sformatf("FINE_T not thermometer: %h", fine_t));
      if ((^{band_t, fine_t, fine_b, dith, prop}) === 1'bx) fail($sformatf("DCR code unknown %h %h %h %b %h", band_t, fine_t, fine_b, dith, prop));
      if (osc.code_u() > 385.0) fail($sformatf("u = %0.2f above 385", osc.code_u()));
    end
  end
  always @(band_t) begin
    int b;
    b = $countones(band_t);
    if (rst_n === 1'b1 && band_prev >= 0 && ((band_prev == 15 && b == 0) || (band_prev == 0 && b == 15)))
      fail($sformatf("band wrapped %0d -> %0d", band_prev, b));
    band_prev = b;
  end

  // every DCR input changes on a PSC rising edge (same time step)
  real t_psc_rise = -1.0;
  always @(posedge psc) t_psc_rise = now();
  always @(band_t or band_v or fine_t or fine_b or dith or prop) begin
    if (rst_n === 1'b1 && now() > 0.0 && now() != t_psc_rise)
      fail($sformatf("DCR code changed %0.3f ns after the last PSC rise", now() - t_psc_rise));
  end

  // N in range once the host has written it (the reset value 16 is in range)
  always @(n) if (rst_n === 1'b1 && (n < 5'd10 || n > 5'd16)) fail($sformatf("N = %0d", n));

  // lock low through standby and while the ring is stopped
  real t_stby_rise = -1.0;
  logic in_stby = 1'b0;
  always @(posedge stby) begin
    t_stby_rise = now();
    in_stby = 1'b1;
  end
  always @(negedge stby) in_stby = 1'b0;
  always @(posedge ref_clk) begin
    if (rst_n === 1'b1 && lock === 1'b1) begin
      if (!run || !dcr_en || !sync) fail("lock high with the ring or divider stopped");
      if (in_stby && now() - t_stby_rise > 8.0 * TREF) fail("lock high in standby");
    end
    if (rst_n === 1'b0 && lock === 1'b1) fail("lock high in reset");
  end
  int stby_lock_rises = 0;
  always @(posedge lock) if (in_stby) stby_lock_rises++;

  // the band moves once tracking (F9, F19): vernier sub-steps, swaps (b, 16) <->
  // (b + 1, 0), and any other move while lock is up (a whole band: none expected).
  // The position 16 b + v counts the capacitors off in sixteenths of a unit (band 15,
  // every capacitor off, is 240 whatever BAND_V reads): a sub-step moves it by one, a
  // swap not at all
  int   mv_sub = 0, mv_swap = 0, mv_other = 0, mv_b = 8, mv_v = 0;
  always @(band_t or band_v) begin
    int b, v, p0, p1;
    #0;
    b = $countones(band_t); v = (b == 15) ? 0 : $countones(band_v);
    p0 = 16 * mv_b + mv_v; p1 = 16 * b + v;
    if (rst_n === 1'b1 && lock === 1'b1) begin
      if (p1 == p0 + 1 || p1 == p0 - 1) mv_sub++;
      else if (p1 == p0 && b != mv_b) mv_swap++;
      else if (p1 != p0) mv_other++;
    end
    mv_b = b; mv_v = v;
  end

  // ---------------------------------------------------------------------------
  // Search windows: codes (band, fine) tried from rst_n rising until the
  // proportional path first acts (PROP nonzero): each window measures one code.
  int   search_codes = 0;
  int   last_code = -1;
  logic tracking = 1'b0;
  always @(band_t or fine_t or fine_b) begin
    int c;
    #0;                                     // one count for a code that changes in one step
    c = 256 * $countones(band_t) + 16 * $countones(fine_t) + fine_b;
    if (rst_n === 1'b1 && !tracking && prop == '0 && c != last_code) search_codes++;
    last_code = c;
  end
  always @(prop) if (rst_n === 1'b1 && prop != '0) tracking = 1'b1;

  // F15: each search window starts on the PSC domain's acknowledgement of a new
  // code (the search tag on the legs), within WIN_ACK_MAX REF cycles of it, and
  // no DCR input moves and no PROP leg conducts during a count. The gap from a
  // window's end to the next window's start is printed (search_gap_cycles_max).
  localparam real WIN_ACK_MAX = 6.0;      // REF sync (<= 3), the edge, windows' SETTLE (2)
  int   win_edges = 0, win_gap_max = 0, win_n = 0;
  real  t_win_end = -1.0, t_tag = -1.0;
  logic tag_pend = 1'b0, counting = 1'b0;
  always @(dut.tag_p) if (rst_n === 1'b1) begin
    t_tag = now();
    tag_pend = 1'b1;
  end
  // a domain reset (the watchdog's, F8) clears the REF windows mid-count: the
  // bookkeeping starts again with them
  always @(negedge dut.rst_x_n) begin
    win_edges = 0;
    counting = 1'b0;
  end
  real  t_win_start = 0.0;
  always @(dut.bnd_a_tgl) if (rst_n === 1'b1 && dut.rst_x_n === 1'b1) begin
    win_edges++;
    if (win_edges % 2 == 1) t_win_start = now();
    if (win_edges % 2 == 1) begin            // a start
      win_n++;
      if (!tag_pend) fail("search window started with no new code acknowledged by PSC");
      else if (now() - t_tag > WIN_ACK_MAX * TREF)
        fail($sformatf("search window started %0.1f REF cycles after PSC took its code",
                       (now() - t_tag) / TREF));
      if (prop != '0) fail("search window started with PROP legs on");
      if (t_win_end > 0.0 && $rtoi((now() - t_win_end) / TREF + 0.5) > win_gap_max)
        win_gap_max = $rtoi((now() - t_win_end) / TREF + 0.5);
      tag_pend = 1'b0;
      counting = 1'b1;
    end else begin                           // an end
      t_win_end = now();
      counting = 1'b0;
    end
  end
  // (a count of a search that a restart cut is dropped by the logic: only a
  // running search's count is judged)
  always @(band_t or fine_t or fine_b or dith or prop)
    if (rst_n === 1'b1 && counting && dut.bs_busy) fail("DCR code moved during a search count");
  always @(negedge rst_n) begin
    win_edges = 0; win_gap_max = 0; win_n = 0; t_win_end = -1.0; tag_pend = 1'b0; counting = 1'b0;
    search_codes = 0;
    last_code = -1;
    tracking = 1'b0;
  end

  // The cold start's search: the true error of the code it leaves (the table at that code, the
  // ring's scale at the time), whether it was bracketed, whether it counted another window after
  // one within 2 % of T, and FLAGS[4] rising before the first lock (the harness clears the flags
  // at each lock rise)
  logic srch_done = 1'b0, srch_not_br = 1'b0, srch_flag = 1'b0, srch_near = 1'b0, srch_ran_on = 1'b0;
  real  srch_err_pct = 0.0;
  always @(posedge fclk) if (rst_n === 1'b1 && lock_rises == 0) begin
    if (dut.u_bs.not_br) srch_not_br = 1'b1;
    if (dut.u_bs.res_valid && dut.u_bs.st == 1 && !srch_done) begin
      if (srch_near) srch_ran_on = 1'b1;
      if (50 * (int'(dut.u_bs.res_cnt) - 8 * int'(n)) < 8 * int'(n) &&
          50 * (8 * int'(n) - int'(dut.u_bs.res_cnt)) < 8 * int'(n)) srch_near = 1'b1;
    end
    if (dut.u_bs.done && !srch_done) begin
      srch_done = 1'b1;
      srch_err_pct = 100.0 * (osc.fscale * osc.f_dco(int'(dut.u_bs.band), osc.vern_sum(band_v),
                                                   real'(dut.u_bs.fine)) / (50.0 * real'(n)) - 1.0);
    end
  end
  always @(posedge dut.u_regs.flags[4]) if (rst_n === 1'b1 && lock_rises == 0) srch_flag = 1'b1;
  always @(negedge rst_n) begin
    srch_done = 1'b0; srch_not_br = 1'b0; srch_flag = 1'b0; srch_err_pct = 0.0;
    srch_near = 1'b0; srch_ran_on = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Flags raised after lock (monitor quiet): irq (enabled for the monitor's
  // flags only) rising while locked; the flags are cleared at each lock rise.
  int false_flags = 0;
  logic fault_done = 1'b0;        // the scenario's fault has ended
  logic fault_on = 1'b0;          // the scenario's fault has begun (declared here: Icarus binds
                                  // names in declaration order)
  // In a fault run, windows that began before the fault ended (the relock that
  // follows it included) report it late: only flags from windows begun after
  // it (512 cycles after the fault's end and after each later lock rise) count.
  longint k_done = 0;
  always @(posedge fault_done) k_done = ref_k;
  always @(posedge lock) if (fault_done) k_done = ref_k;   // the fault's windows end with the relock
  always @(posedge irq) if (lk_ok && (!fault_on || (fault_done && ref_k - k_done > 512))) false_flags++;

  // ---------------------------------------------------------------------------
  // Healthy-loop statistics while locked (lock up and the phase within +-100 ps):
  // the longest run of equal signs the lock detector saw (F16), and, while the
  // monitor is armed, the peak gain word and the largest |RUP - RDN| block (F10).
  int  run_len = 0, run_max_locked = 0, imb_max_armed = 0;
  int  tr_runs = 0;                     // +trace_runs=L: print each cycle of a locked run >= L
  initial void'($value$plusargs("trace_runs=%d", tr_runs));
  logic sgn_d = 1'b0;
  real gain_peak_armed = 0.0;
  // the same by the octave of the gain at the run's first sign above g_min
  int  run_max_oct [0:9];
  int  g0_oct = 0;
  initial for (int i = 0; i < 10; i++) run_max_oct[i] = 0;
  always @(posedge fclk) begin
    if (sgn == sgn_d) run_len++;
    else begin
      run_len = 1;
      g0_oct = 0;
      for (int i = 1; i < 10; i++) if (int'(dut.g) >= (64 << i)) g0_oct = i;
    end
    sgn_d = sgn;
    // closed loop only: in open loop (the monitor test) the ALGC is held and a run has no end
    if (lk_ok && dut.ld_en && !dut.open_f && run_len > run_max_locked) run_max_locked = run_len;
    if (lk_ok && dut.ld_en && !dut.open_f && run_len > run_max_oct[g0_oct]) run_max_oct[g0_oct] = run_len;
    if (tr_runs && lk_ok && run_len >= tr_runs)
      $display("run t=%0.3f us len=%0d sgn=%b pe=%0.1f g=%0d st=%0d I=%0.3f prop=%0d", now() * 1.0e-3, run_len, sgn,
               pe_ps, dut.g, dut.state, real'(dut.w_f) / 65536.0, prop);
    if (lk_ok && dut.armed && real'(dut.g) / 32768.0 > gain_peak_armed)
      gain_peak_armed = real'(dut.g) / 32768.0;
  end
  always @(dut.blk_tgl) if (lk_ok && dut.armed) begin
    int a;
    a = (dut.imbalance < 0) ? -int'(dut.imbalance) : int'(dut.imbalance);
    if (a > imb_max_armed) imb_max_armed = a;
  end

  // ---------------------------------------------------------------------------
  // Loss of lock and the stopped clock (F7, F8, F16, F20), and the monitor's
  // armed time (F11). A scenario sets fault_on when its fault begins.
  longint k_fault = 0;
  int     loss_cycles = -1;       // REF cycles from the fault to lock falling
  real    pe_at_loss = 0.0;       // the last phase error seen then (ps)
  int     unexpected_losses = 0;  // lock fell on a healthy loop (no fault, phase within +-100 ps)
  int     slip_locked = 0;        // comparisons with lock up and |pe| > 100 ps after the fault
  int     bad_relock = 0;         // the same after lock first fell (a lock on a wrong phase)
  logic   fell = 1'b0;
  real    pe_locked_fault = 0.0;  // largest |pe| with lock up after the fault (ps)
  logic [15:0] fault_flags = 16'h0;
  longint armed_cyc = 0, armed_min = -1;
  real    armed_us = 0.0;         // +armed_us=A: each held locked segment holds A us armed
  logic   host_restart = 1'b0;
  always @(negedge lock) begin
    if (fault_on && !fell) begin
      loss_cycles = int'(ref_k - k_fault);
      pe_at_loss = pe_ps;
    end
    if (fault_on) fell = 1'b1;
    // a false loss: no fault, standby, restart or open loop, and the phase held
    // within +-100 ps from the lock rise to the loss (pe_max_after is updated
    // before lk_ok clears)
    if (!fault_on && !in_stby && !host_restart && !dut.open_f && rst_n === 1'b1 && pe_max_after <= 100.0)
      unexpected_losses++;
  end
  always @(posedge fclk) if (fault_on && lock === 1'b1) begin
    if ((pe_ps < 0 ? -pe_ps : pe_ps) > pe_locked_fault) pe_locked_fault = (pe_ps < 0 ? -pe_ps : pe_ps);
    if (pe_ps > 100.0 || pe_ps < -100.0) begin
      slip_locked++;
      if (fell && fault_done) bad_relock++;   // a lock after the fault, on a wrong phase
    end
  end
  always @(posedge ref_clk) begin
    if (fault_on) fault_flags = fault_flags | 16'(dut.u_regs.flags);
    if (lk_ok && dut.armed) armed_cyc++;
  end
  always @(posedge lock) armed_cyc = 0;
  task automatic seg_end();
    if (armed_min < 0 || armed_cyc < armed_min) armed_min = armed_cyc;
  endtask
  // hold a locked segment until it has been armed armed_us (or lock is lost)
  task automatic hold_armed();
    longint k0;
    k0 = ref_k;
    while (armed_us > 0.0 && lk_ok && real'(armed_cyc) < armed_us * 50.0 && ref_k - k0 < 100000)
      @(posedge ref_clk);
  endtask
  task automatic start_fault();
    fault_on = 1'b1;
    k_fault = ref_k;
    fell = (lock !== 1'b1);
    fault_flags = 16'h0;
  endtask

  // ---------------------------------------------------------------------------
  // Recording (CK rises for spur and jitter; FCLK and REF rises for bandwidth).
  int  rec_fd = 0;
  logic rec_ck = 1'b0, rec_fb = 1'b0;
  always @(posedge ck)   if (rec_ck) $fwrite(rec_fd, "c %0d\n", $rtoi(now() * 1.0e3 + 0.5));
  always @(posedge fclk) if (rec_fb) $fwrite(rec_fd, "f %0d\n", $rtoi(now() * 1.0e3 + 0.5));
  always @(posedge ref_clk) if (rec_fb) $fwrite(rec_fd, "r %0d\n", $rtoi(now() * 1.0e3 + 0.5));

  // ---------------------------------------------------------------------------
  // Trace: +trace_ns=P prints the loop state every P ns (debug).
  initial begin
    real tp;
    if ($value$plusargs("trace_ns=%f", tp)) forever begin
      #(tp);
      $display("trace t=%0.3f us st=%0d band=%0d v=%0d F=%0d dith=%b prop=%0d bbup=%b f=%0.3f MHz pe=%0.1f ps lock=%b sync=%b I=%0.3f g=%0d",
               now() * 1.0e-3, dut.state, $countones(band_t), $countones(band_v), 16 * $countones(fine_t) + fine_b, dith, prop,
               bbup, osc.f_now_mhz, pe_ps, lock, sync, real'(dut.w_f) / 65536.0, dut.g);
    end
  end

  // +trace_walk: each band move and each lock change, with I and the gain (debug)
  logic tr_wk = 1'b0;
  initial tr_wk = $test$plusargs("trace_walk");
  always @(posedge fclk) if (tr_wk && dut.pi_adj)
    $display("walk t=%0.3f us adj=%0.4f g_ls=%0d band=%0d v=%0d I=%0.4f pe=%0.1f", now() * 1.0e-3,
             real'(dut.pi_adj_val) / 256.0, dut.u_seq.g_ls, $countones(band_t), $countones(band_v),
             real'(dut.w_f) / 65536.0, pe_ps);
  always @(lock) if (tr_wk)
    $display("walk t=%0.3f us lock=%b g=%0d I=%0.4f pe=%0.1f", now() * 1.0e-3, lock, dut.g, real'(dut.w_f) / 65536.0, pe_ps);

  // +trace_pe=P: each comparison with lock up and |phase error| above P ps (debug)
  real tr_pe = -1.0;
  initial void'($value$plusargs("trace_pe=%f", tr_pe));
  always @(posedge fclk) if (tr_pe > 0.0 && lock === 1'b1 && (pe_ps > tr_pe || pe_ps < -tr_pe))
    $display("pe t=%0.3f us pe=%0.1f g=%0d I=%0.4f band=%0d v=%0d st=%0d", now() * 1.0e-3, pe_ps, dut.g,
             real'(dut.w_f) / 65536.0, $countones(band_t), $countones(band_v), dut.state);

  // +trace_states: each sequencer state change with the gain and I (debug).
  logic tr_st = 1'b0;
  initial tr_st = $test$plusargs("trace_states");
  always @(dut.state) if (tr_st)
    $display("state t=%0.3f us st=%0d g=%0d I=%0.3f band=%0d pe=%0.1f", now() * 1.0e-3, dut.state,
             dut.g, real'(dut.w_f) / 65536.0, $countones(band_t), pe_ps);
  always @(posedge lock) if (tr_st) $display("lockrise t=%0.3f us g=%0d", now() * 1.0e-3, dut.g);
  always @(posedge fclk) if (tr_st && dut.xfer_done)
    $display("xfer t=%0.3f us I=%0.3f g=%0d big=%b fine=%b", now() * 1.0e-3, real'(dut.w_f) / 65536.0, dut.g, dut.xfer_big, dut.xfer_fine);
  always @(posedge fclk) if (tr_st && (dut.res_f_v || dut.bs_code_set || dut.bs_done))
    $display("search t=%0.3f us res=%b code_set=%b done=%b", now() * 1.0e-3,
             dut.res_f_v, dut.bs_code_set, dut.bs_done);
  always @(dut.bnd_a_tgl) if (tr_st) $display("search t=%0.3f us window boundary", now() * 1.0e-3);
  always @(dut.u_bs.st) if (tr_st)
    $display("bs t=%0.3f us st=%0d band=%0d fine=%0d nwin=%0d ca=%0d", now() * 1.0e-3, dut.u_bs.st,
             dut.u_bs.band, dut.u_bs.fine, dut.u_bs.nwin, dut.u_bs.ca);
  always @(posedge ref_clk) if (tr_st && (dut.res_v || dut.mreq_r))
    $display("search t=%0.3f us REF res_v=%b mreq_r=%b", now() * 1.0e-3, dut.res_v, dut.mreq_r);
  always @(dut.blk_tgl) if (tr_st)
    $display("imb t=%0.3f us imbalance=%0d g=%0d", now() * 1.0e-3, dut.imbalance, dut.g);

  // ---------------------------------------------------------------------------
  // Scenarios.
  string scenario;
  int    nn, mon_dir, mon_delay;
  real   hold_us, limit_us, stby_us, rec_us;
  real   stby_drift_pct = 0.0;    // oscillator frequency change during standby (relock)
  real   relock_span_us = 30.0;   // the relock run goes on at least this long after the wake
  int    rises_stby = 0;
  string rec_file;

  task automatic report_lock(input string name, input real t_from, input real t_lock,
                             input real limit_us);
    if (t_lock < 0.0) $display("%s = %0.3f", name, limit_us * 10.0);
    else $display("%s = %0.4f", name, 1.0e-3 * (t_lock - t_from));
  endtask

  // the PROP word at g = 1 at the present code: pi_filter's P with the gain word 1.0 and
  // the code's normalisation (band_search's un), at the registers' shifts
  function automatic int prop_at_g1();
    longint gn;
    int sh;
    gn = longint'(32768 * (8 + int'(dut.bs_un[2:0]))) << dut.bs_un[4:3];
    sh = int'(dut.f_s) - int'(dut.f_a) - 14;
    gn = (sh >= 0) ? (gn << sh) : (gn >> (-sh));
    return (gn > 4095) ? 4095 : int'(gn);
  endfunction

  task automatic read_flags(output logic [15:0] f);
    apb_read(`SECAL_A_FLAGS, f);
  endtask

  task automatic finish_run();
    logic [15:0] f;
    read_flags(f);
    $display("flags_end = %0d", f);
    $display("lock_rises = %0d", lock_rises);
    $display("false_flags = %0d", false_flags);
    $display("run_max_locked = %0d", run_max_locked);
    for (int i = 0; i < 10; i++) $display("run_max_oct%0d = %0d", i, run_max_oct[i]);
    $display("unexpected_losses = %0d", unexpected_losses);
    if (armed_min >= 0) $display("armed_us_min = %0.3f", real'(armed_min) * TREF * 1.0e-3);
    if (fault_on) begin
      $display("loss_cycles = %0d", loss_cycles);
      $display("pe_at_loss_ps = %0.1f", pe_at_loss);
      $display("slip_locked = %0d", slip_locked);
      $display("pe_locked_fault_ps = %0.1f", pe_locked_fault);
      $display("bad_relock = %0d", bad_relock);
      $display("fault_flags = %0d", fault_flags);
    end
    $display("gain_peak_armed = %0.5f", gain_peak_armed);
    $display("imb_max_armed = %0d", imb_max_armed);
    $display("stby_lock_rises = %0d", stby_lock_rises);
    $display("osc_errors = %0d", osc.errors);
    $display("det_random_decisions = %0d", det.random_decisions);
    $display("assert_errors = %0d", assert_errors + osc.errors);
    $display("sim_end_us = %0.3f", now() * 1.0e-3);
    $finish;
  endtask

`ifndef SECAL_STEP
  initial begin
    real t0, t1, tl;
    longint k0;
    int ff;
    logic [19:0] wr;
    logic [15:0] f;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "cold";
    if (!$value$plusargs("N=%d", nn)) nn = 16;
    if (!$value$plusargs("hold_us=%f", hold_us)) hold_us = 3.0;
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 40.0;
    if (!$value$plusargs("stby_us=%f", stby_us)) stby_us = 5.0;
    if (!$value$plusargs("mon_dir=%d", mon_dir)) mon_dir = 1;
    if (!$value$plusargs("mon_delay=%d", mon_delay)) mon_delay = 0;
    if (!$value$plusargs("rec_us=%f", rec_us)) rec_us = 0.0;
    if (!$value$plusargs("rec_file=%s", rec_file)) rec_file = "rec.txt";
    void'($value$plusargs("pm_ps=%f", pm_ps));
    void'($value$plusargs("armed_us=%f", armed_us));
    void'($value$plusargs("stby_drift_pct=%f", stby_drift_pct));
    void'($value$plusargs("relock_span_us=%f", relock_span_us));
    void'($value$plusargs("judge_us=%f", judge_us));
    void'($value$plusargs("pm_mhz=%f", pm_mhz));
    $display("scenario = %s N = %0d", scenario, nn);

    // Cold start: reset (a real falling edge: FCLK and PSC do not run in reset,
    // so their domains are reset only by the edge), host writes N, lock.
    #1 rst_n = 1'b0;
    #(5.0 * TREF);
    @(posedge ref_clk); #2;
    rst_n = 1'b1;
    t0 = now();
    if (nn != 16) apb_write(`SECAL_A_N, nn[15:0]);
    apb_write(`SECAL_A_IRQEN, `SECAL_FLAG_MON);
    if ($value$plusargs("wr=%h", wr)) apb_write(wr[19:16], wr[15:0]);   // one register write
    wait_locked(t0, hold_us, limit_us, tl);
    report_lock("lock_us", t0, tl, limit_us);
    $display("search_codes = %0d", search_codes + 1);
    apb_read(`SECAL_A_FINE, f);
    $display("search_windows = %0d", f[14:12]);      // every run, locked or not (F12)
    $display("search_windows_model = %0d", win_n);
    $display("search_gap_cycles_max = %0d", win_gap_max);
    $display("search_done = %0d", srch_done);
    $display("search_not_bracketed = %0d", srch_not_br);
    $display("search_flag = %0d", srch_flag);
    $display("search_ran_on = %0d", srch_ran_on);
    $display("search_err_pct = %0.3f", srch_err_pct);
    $display("pe_max_ps = %0.1f", pe_max_after);
    if (tl < 0.0) begin
      finish_run();
      wait (0);                                   // $finish ends the step: print nothing more
    end
    $display("lock_band = %0d", $countones(band_t));
    $display("lock_fine = %0d", 16 * $countones(fine_t) + fine_b);
    $display("lock_prop = %0d", prop);
    $display("lock_p1 = %0d", prop_at_g1());
    if ($value$plusargs("wr_lock=%h", wr)) begin                       // one write once locked
      apb_write(wr[19:16], wr[15:0]);
      #(1.0e3 * hold_us);
    end

    if (scenario == "relock") begin
      hold_armed();
      seg_end();
      // the cold lock judged to the end of its segment (the standby request)
      report_lock("lock_held_us", t0, lk_ok ? lk_t : -1.0, limit_us);
      $display("lock_judged_us = %0.3f", lk_ok ? 1.0e-3 * (now() - lk_t) : 0.0);
      rises_stby = lock_rises;
      read_flags(f);
      $display("flags_cold = %0d", f);
      @(posedge ref_clk); #2;
      stby = 1'b1;
      #(1.0e3 * stby_us / 2.0);
      osc.fscale = 1.0 + 0.01 * stby_drift_pct;   // drift while the ring is stopped
      #(1.0e3 * stby_us / 2.0);
      @(posedge ref_clk); #2;
      stby = 1'b0;
      t1 = now();
      wait_locked(t1, hold_us, limit_us, tl);
      report_lock("relock_first_us", t1, tl, limit_us);
      hold_armed();
      seg_end();
      // judged to the end of the run (specification, locked): the run goes on at least
      // relock_span_us after the request fell, so that the walk and the background
      // transfer act; the relock is the last lock rise from which the phase held
      while (now() - t1 < 1.0e3 * relock_span_us) @(posedge ref_clk);
      while (lk_ok && now() - lk_t < 1.0e3 * judge_us) @(posedge ref_clk);
      report_lock("relock_us", t1, lk_ok ? lk_t : -1.0, limit_us);
      $display("relock_judged_us = %0.3f", lk_ok ? 1.0e-3 * (now() - lk_t) : 0.0);
      $display("relock_rises = %0d", lock_rises - rises_stby);
      $display("pe_max_relock_ps = %0.1f", pe_max_after);
      $display("relock_band = %0d", $countones(band_t));
      $display("relock_fine = %0d", 16 * $countones(fine_t) + fine_b);
      $display("relock_p1 = %0d", prop_at_g1());
    end

    else if (scenario == "fstep") begin
      // locked, closed loop: the oscillator steps by fstep_pct; the loop must
      // follow (losing lock and relocking, or holding it)
      real fs;
      real ramp_us, f0;
      int  nr;
      if (!$value$plusargs("fstep_pct=%f", fs)) fs = 1.0;
      if (!$value$plusargs("fstep_ramp_us=%f", ramp_us)) ramp_us = 0.0;
      hold_armed();                     // the monitor armed, so its flags are seen
      @(posedge ref_clk); #2;
      t1 = now();
      start_fault();
      f0 = osc.fscale;
      if (ramp_us > 0.0) begin          // a slow step: a ramp over ramp_us
        nr = int'(ramp_us * 50.0);
        for (int i = 1; i <= nr; i++) begin
          osc.fscale = f0 * (1.0 + 0.01 * fs * real'(i) / real'(nr));
          @(posedge ref_clk);
        end
        t1 = now();
      end else osc.fscale = f0 * (1.0 + 0.01 * fs);
      fault_done = 1'b1;
      repeat (20) @(posedge ref_clk);
      $display("fstep_lock_held = %0d", lk_ok);
      judge_locked(t1, hold_us, limit_us, tl);
      report_lock("fstep_relock_us", t1, tl, limit_us);
    end

    else if (scenario == "dither") begin
      // the dither near 0 or 1 (F16): from the locked code, the oscillator
      // moves in standby so that the relock needs I = floor(I) + dither_frac;
      // then the relock holds armed_us armed
      real dfr, u, du, lsb;
      int  b;
      if (!$value$plusargs("dither_frac=%f", dfr)) dfr = 0.03;
      hold_armed();
      seg_end();
      u = real'(dut.w_f) / 65536.0;
      b = $countones(band_t);
      lsb = osc.f_dco(b, osc.v_in, u + 1.0) / osc.f_dco(b, osc.v_in, u) - 1.0;
      du = ($floor(u) + dfr) - u;
      if (du < -0.5) du += 1.0;
      if (du > 0.5) du -= 1.0;
      @(posedge ref_clk); #2;
      stby = 1'b1;
      #(1.0e3 * stby_us / 2.0);
      osc.fscale = osc.fscale / (1.0 + lsb * du);
      #(1.0e3 * stby_us / 2.0);
      @(posedge ref_clk); #2;
      stby = 1'b0;
      t1 = now();
      wait_locked(t1, hold_us, limit_us, tl);
      report_lock("relock_us", t1, tl, limit_us);
      hold_armed();
      seg_end();
      $display("dither_frac_locked = %0.4f", real'(dut.w_f[15:0]) / 65536.0);
    end

    else if (scenario == "stop") begin
      // the oscillator stops (CK held low) stop_after REF cycles after lock,
      // or after a wake (+stop_wake=1), for stop_us; +stop_stby=1 requests
      // standby 10 cycles into the stop and wakes stby_us later
      int  k_after, s_wake, s_stby;
      real s_us;
      if (!$value$plusargs("stop_after=%d", k_after)) k_after = 10;
      if (!$value$plusargs("stop_us=%f", s_us)) s_us = 2.0;
      if (!$value$plusargs("stop_wake=%d", s_wake)) s_wake = 0;
      if (!$value$plusargs("stop_stby=%d", s_stby)) s_stby = 0;
      if (s_wake != 0) begin
        @(posedge ref_clk); #2;
        stby = 1'b1;
        #(1.0e3 * stby_us);
        @(posedge ref_clk); #2;
        stby = 1'b0;
      end
      repeat (k_after) @(posedge ref_clk);
      #2;
      $display("lock_at_stop = %0d", lock);
      $display("stop_cycles_after_lock = %0d", lock ? int'((now() - lk_t) / TREF) : -1);
      start_fault();
      force ck = 1'b0;
      if (s_stby != 0) begin
        repeat (10) @(posedge ref_clk);
        #2 stby = 1'b1;
        #(1.0e3 * s_us);
        release ck;
        fault_done = 1'b1;
        #(1.0e3 * stby_us);
        @(posedge ref_clk); #2;
        stby = 1'b0;
      end else begin
        #(1.0e3 * s_us);
        release ck;
        fault_done = 1'b1;
      end
      t1 = now();
      $display("stop_lock_low_cycles = %0d", loss_cycles < 0 ? 100000 : loss_cycles);
      judge_locked(t1, 3.0, limit_us, tl);       // a fresh lock, judged to the end
      report_lock("stop_relock_us", t1, tl, limit_us);
      // a hang (design review F23): the sequencer in the search and no window begun
      // for 10 us (a window takes about 1.5 us)
      $display("stop_search_stuck = %0d", (dut.state == 4'd1 && now() - t_win_start > 1.0e4) ? 1 : 0);
    end

    else if (scenario == "ramp") begin
      // locked, a supply or temperature ramp: the oscillator moves by ramp_pct over
      // ramp_us; the walk crosses a band edge through the vernier (F9, F19)
      real rp, rus, rfine, f0, fl, gmax, pmax, best, u;
      int  pb, lost, s0, w0, o0;
      logic [15:0] fl0;
      if (!$value$plusargs("ramp_pct=%f", rp)) rp = 5.0;
      if (!$value$plusargs("ramp_us=%f", rus)) rus = 500.0;
      if ($value$plusargs("ramp_fine=%f", rfine)) begin
        // the band (v = 0) whose fine code for N x 50 MHz lies nearest rfine, inside
        // 40..216 if any band has it there (a preset near a rail
        // moves the band in the pull-in), from the table
        pb = 8; best = 1.0e9;
        for (int pass = 0; pass < 2 && best > 1.0e8; pass++)
          for (int b = 0; b < 16; b++) begin
            for (int k = (pass == 0 ? 40 : 0); k < (pass == 0 ? 216 : 256); k++)
              if ((osc.f_table(b, real'(k)) - 50.0 * real'(nn)) * (osc.f_table(b, real'(k + 1)) - 50.0 * real'(nn)) <= 0.0 &&
                  (real'(k) - rfine) * (real'(k) - rfine) < best) begin
                best = (real'(k) - rfine) * (real'(k) - rfine); pb = b; u = real'(k);
              end
          end
        $display("ramp_preset_band = %0d", pb);
        $display("ramp_preset_fine = %0d", int'(u));
        host_restart = 1'b1;
        apb_write(`SECAL_A_CTRL, `SECAL_CTRL_RESTART);
        apb_write(`SECAL_A_FINE, 16'(pb * 256 + int'(u)));
        repeat (8) @(posedge ref_clk);
        apb_write(`SECAL_A_CTRL, 16'h0000);
        host_restart = 1'b0;
        t1 = now();
        wait_locked(t1, hold_us, limit_us, tl);
        report_lock("ramp_prelock_us", t1, tl, limit_us);
        if (tl < 0.0) begin
          $display("ramp_lock_lost = 1");
          finish_run();
          wait (0);
        end
      end
      hold_armed();                       // the monitor armed, so its flags count
      apb_write(`SECAL_A_FLAGS, `SECAL_FLAG_ALL);
      read_flags(fl0);
      @(posedge ref_clk); #2;
      s0 = mv_sub; w0 = mv_swap; o0 = mv_other;
      // +ramp_fault: a ramp of the fastest-drift search, which may be more than the loop
      // follows: its losses and flags are the fault's, not a locked run's
      if ($test$plusargs("ramp_fault")) start_fault();
      lost = 0; gmax = 0.0; pmax = 0.0;
      f0 = osc.fscale;
      // the ramp, one step a REF cycle, then held judge_us (hold_us if longer); lock, the phase and the
      // gain watched every REF cycle (the phase error updates once a comparison)
      for (int i = 1; i <= int'(rus * 50.0) + int'((hold_us > judge_us ? hold_us : judge_us) * 50.0); i++) begin
        if (i <= int'(rus * 50.0)) osc.fscale = f0 * (1.0 + 0.01 * rp * real'(i) / (rus * 50.0));
        @(posedge ref_clk);
        if (!lk_ok) lost = 1;               // lock fell, or |pe| > 100 ps with lock up
        if (real'(dut.g) / 32768.0 > gmax) gmax = real'(dut.g) / 32768.0;
        if (lock === 1'b1 && (pe_ps < 0 ? -pe_ps : pe_ps) > pmax) pmax = (pe_ps < 0 ? -pe_ps : pe_ps);
      end
      read_flags(f);
      $display("ramp_lock_lost = %0d", lost);
      $display("ramp_pe_max_ps = %0.1f", pmax);
      $display("ramp_gain_max = %0.5f", gmax);
      $display("ramp_flags = %0d", f & `SECAL_FLAG_MON);
      $display("ramp_rail = %0d", (f >> 3) & 1);
      $display("ramp_substeps = %0d", mv_sub - s0);
      $display("ramp_swaps = %0d", mv_swap - w0);
      $display("ramp_other_moves = %0d", mv_other - o0);
      $display("ramp_end_band = %0d", $countones(band_t));
      $display("ramp_end_v = %0d", $countones(band_v));
      $display("ramp_judged_us = %0.3f", hold_us > judge_us ? hold_us : judge_us);
    end

    else if (scenario == "monitor") begin
      // hold the loop filter, move the oscillator by 1 %, count REF cycles to the flag
      read_flags(f);
      $display("flags_cold = %0d", f);
      apb_write(`SECAL_A_CTRL, `SECAL_CTRL_OPEN);
      repeat (4) @(posedge ref_clk);
      // the monitor arms one full window after lock (R12): the latency is
      // counted from a move while it runs, so wait for STATUS.armed first
      k0 = ref_k;
      do apb_read(`SECAL_A_STATUS, f); while (!f[7] && ref_k - k0 < 2048);
      $display("monitor_armed_wait = %0d", ref_k - k0);
      apb_write(`SECAL_A_IRQEN, `SECAL_FLAG_FREQ);   // irq = the frequency flag alone
      apb_write(`SECAL_A_FLAGS, `SECAL_FLAG_ALL);
      repeat (mon_delay) @(posedge ref_clk);           // phase of the move in the windows
      $display("false_flags_before_move = %0d", false_flags);
      ff = false_flags;
      start_fault();
      osc.fscale = 1.0 + 0.01 * real'(mon_dir);
      k0 = ref_k;
      while (!(irq === 1'b1) && ref_k - k0 < 4096) @(posedge ref_clk);
      $display("monitor_flag_cycles = %0d", (irq === 1'b1) ? (ref_k - k0) : 40960);
      read_flags(f);
      $display("flags_at_flag = %0d", f);
      false_flags = ff;                     // the flag after the move is wanted
    end

    else if (scenario == "record") begin
      rec_fd = $fopen(rec_file, "w");
      if (pm_ps > 0.0) begin
        pm_t0 = t_ref_ideal;
        pm_on = 1'b1;
        #(1.0e3 * 2.0);                     // settle the modulation response
        rec_fb = 1'b1;
      end else rec_ck = 1'b1;
      $fwrite(rec_fd, "t0 %0d\n", $rtoi(now() * 1.0e3 + 0.5));
      pe_acc = 1'b1;
      #(1.0e3 * rec_us);
      rec_ck = 1'b0;
      rec_fb = 1'b0;
      pe_acc = 1'b0;
      $fclose(rec_fd);
      // judged to the end: the run goes on judge_us after the lock rose at least
      while (lk_ok && now() - lk_t < 1.0e3 * judge_us) @(posedge ref_clk);
      $display("rec_locked = %0d", lk_ok);
      $display("rec_judged_us = %0.3f", lk_ok ? 1.0e-3 * (now() - lk_t) : 0.0);
      $display("pe_max_ps = %0.1f", pe_max_after);
      if (pe_n > 0) begin
        $display("pe_rms_ps = %0.3f", $sqrt(pe_s2 / real'(pe_n) - (pe_s1 / real'(pe_n)) ** 2));
        $display("gain_mean = %0.6f", g_s1 / real'(pe_n));
      end
    end

    finish_run();
  end
`else
  `include "step.svh"
`endif

endmodule
