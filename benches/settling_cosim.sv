`timescale 1ns/1ps
// The settling run's digital side (d_cosim, Icarus): the real `secal_logic` with its host port
// idle (N = 16), the reference source, the behavioural divider's count and the prescaler, and the
// step sequencer. Inputs and outputs are in the order that benches/settling.sp wires them.
module settling_cosim #(
  parameter real TREF_NS     = 20.0,
  parameter real T_FIRST_NS  = 3.0,
  parameter real STEP_NS     = 0.2,
  parameter real HOLD_NS     = 5200.0,
  parameter real LOCK_PE_NS  = 0.1,
  parameter real SNAP_NS     = 2.0,     // a snapshot this long after the FCLK rise that decides
  parameter int  N_STATES    = 8,
  parameter int  P_MAX       = 32,
  parameter int  P_CHECK     = 64,      // cycles a period must repeat over
  parameter int  GAP_CYCLES  = 64,      // cycles after a settled step before the next (its record)
  parameter int  TAIL_CYCLES = 100,     // cycles after the last step settles
  parameter int  WAIT_MAX    = 600,     // REF cycles to wait for a state before taking any cycle
  parameter int  STEP_MAX    = 1000,    // REF cycles a step may take to settle
  parameter int  BASE_CYCLES = 64,      // cycles before a step that set its base
  parameter real PSC_TPD_NS  = 0.12
) (
  input  logic        ref_b, fclk, ck, sgn, rup, rdn,
  output logic        ref_src, done, lock, dcr_en, run, pfd_rstb,
  output logic        div_en,
  output logic [4:0]  div_ph,
  output logic [13:0] band_t,
  output logic [15:0] band_v,
  output logic [14:0] fine_t,
  output logic [3:0]  fine_b,
  output logic        dith,
  output logic [11:0] prop
);
  logic        rst_n = 1'b1, stby = 1'b0;
  logic        psc, psc_rstb, sync, irq;
  logic [4:0]  n;
  logic [14:0] band_t_all;
  logic [15:0] prdata;

  // rst_n as benches/loop.sp drives it: its fall is what the asynchronous reset flops act on
  initial begin
    #1 rst_n = 1'b0;
    #19 rst_n = 1'b1;
  end

  secal_logic u_logic (
    .ref_clk(ref_b), .fclk(fclk), .psc(psc), .sgn(sgn), .rup(rup), .rdn(rdn),
    .rst_n(rst_n), .stby(stby),
    .paddr(4'd0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .pwdata(16'd0), .prdata(prdata),
    .lock(lock), .irq(irq), .dcr_en(dcr_en), .run(run), .psc_rstb(psc_rstb),
    .pfd_rstb(pfd_rstb), .sync(sync), .n(n), .band_t(band_t_all), .band_v(band_v),
    .fine_t(fine_t), .fine_b(fine_b), .dith(dith), .prop(prop)
  );
  assign band_t = band_t_all[13:0];

  secal_psc #(.TPD_NS(PSC_TPD_NS)) u_psc (.ck(ck), .rstb(psc_rstb), .psc(psc));

  // divider count
  // The analog side makes FCLK from the ring's phase: it rises where the phase, less the
  // divider's delay, is div_ph plus a multiple of N. div_en rises in FCLK's first low half.
  int ck_count = 0, en_at = -1;
  initial begin
    div_en = 1'b0;
    div_ph = 5'd0;
  end
  always @(posedge ck) begin
    ck_count = ck_count + 1;
    if (sync && en_at == ck_count) div_en = 1'b1;
  end
  always @(posedge sync) begin
    div_ph = 5'(ck_count % n);
    en_at = ck_count + n / 2 + 1;
  end
  always @(negedge sync) begin
    div_en = 1'b0;
    en_at = -1;
  end

  int fe, fd;
  initial begin
    fe = $fopen("settling_events.txt", "w");
    fd = $fopen("settling_logic.txt", "w");
  end

  // reference
  int  ref_index = -1, step_cycle = -1;
  bit  step_req = 1'b0;
  real extra;
  initial begin
    ref_src = 1'b0;
    #(T_FIRST_NS);
    forever begin
      ref_src = 1'b1;
      ref_index = ref_index + 1;
      #(TREF_NS / 2);
      ref_src = 1'b0;
      extra = 0.0;
      if (step_req) begin
        extra = STEP_NS;
        step_req = 1'b0;
        step_cycle = ref_index + 1;
        $fdisplay(fe, "step_cycle %0d %0.3f", step_cycle, $realtime + TREF_NS / 2 + extra);
      end
      #(TREF_NS / 2 + extra);
    end
  end

  // snapshots of the logic for benches/rtl_state.py
  int snaps = 0;
  initial begin
    $dumpfile("settling_state.vcd");
    $dumpvars(0, u_logic);
    $dumpvars(0, u_logic.u_seq.lc[0]);
    $dumpvars(0, u_logic.u_seq.lc[1]);
    $dumpvars(0, u_logic.u_seq.lc[2]);
    $dumpvars(0, u_logic.u_seq.lc[3]);
    $dumpoff;
  end
  // Icarus asserted on a fork ... join_none inside a task called from an always block, so the
  // snapshot is its own process, started by an event
  event snap_ev;
  int   snap_state = 0, snap_matched = 0;
  always @(snap_ev) begin
    #(SNAP_NS);
    $fdisplay(fe, "snapshot %0d %0.3f %0d %0d %0d", snaps, $realtime, snap_state, ref_index, snap_matched);
    $fflush(fe);
    snaps = snaps + 1;
    $dumpon;
    #0.001 $dumpoff;
  end
  task automatic snapshot(input int state, input int matched);
    snap_state = state;
    snap_matched = matched;
    -> snap_ev;
  endtask

  // phase error as the logic's pins see it
  real t_ref_last = -1.0e9, t_ref_prev = -1.0e9;
  always @(posedge ref_b) begin
    t_ref_prev = t_ref_last;
    t_ref_last = $realtime;
  end

  // step sequencer, on every FCLK rise
  typedef enum int {WAIT_LOCK, HOLD, READY, STEPPING, FINISH} phase_t;
  phase_t      st = WAIT_LOCK;
  int          k = 0, per = 0, nst = 0, j = 0, waited = 0, since = 0, last_bad = 0;
  int          g_set = 0, pos = 0, gap = 0, ip = 0;
  bit          sh[0:65535];
  real         pw[0:65535];
  bit          pat[0:P_MAX-1];
  real         base, avg, pe, t_lock_pin;
  initial done = 1'b0;

  // block-local declarations inside these functions crashed Icarus's vvp (a scope fork in a
  // function call), so every local is declared at the top
  function automatic int find_period(input int at);
    int p, i, found;
    bit ok;
    found = 0;
    for (p = 1; p <= P_MAX && found == 0; p = p + 1) begin
      ok = 1'b1;
      for (i = 0; i < P_CHECK; i = i + 1)
        if (sh[(at - i) & 16'hffff] != sh[(at - i - p) & 16'hffff]) ok = 1'b0;
      if (ok) found = p;
    end
    return found;
  endfunction

  // the cycles up to `at` are the pattern with cycle at + 1 at `position`
  function automatic bit in_state(input int at, input int position);
    int i;
    bit ok;
    ok = 1'b1;
    for (i = 0; i < 2 * per; i = i + 1)
      if (sh[(at - i) & 16'hffff] != pat[((position - 1 - i) % per + 2 * per) % per]) ok = 1'b0;
    return ok;
  endfunction

  function automatic real mean_pe(input int at, input int span);
    int i;
    real s;
    s = 0.0;
    for (i = 0; i < span; i = i + 1) s = s + pw[(at - i) & 16'hffff];
    return s / span;
  endfunction

  always @(posedge fclk) begin
    k = k + 1;
    sh[k & 16'hffff] = sgn;
    pe = ($realtime - t_ref_last < t_ref_last + TREF_NS - $realtime) ? $realtime - t_ref_last
                                                                      : $realtime - t_ref_last - TREF_NS;
    if ($realtime - t_ref_prev < (pe < 0.0 ? -pe : pe)) pe = $realtime - t_ref_prev;
    pw[k & 16'hffff] = pe;
    if (fd != 0)
      $fdisplay(fd, "%0.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0.1f %0d %0d %0d %0d %0d",
                $realtime, u_logic.g, u_logic.band, u_logic.w_f, u_logic.p_f, $signed(u_logic.i_int),
                lock, sgn, u_logic.state, u_logic.vern, u_logic.xfer_start, u_logic.xfer_busy,
                u_logic.xfer_done, pe * 1e3, $countones(band_t_all), $countones(band_v),
                16 * $countones(fine_t) + fine_b, dith, prop);
    case (st)
      WAIT_LOCK:
        if (lock) begin
          st = HOLD;
          t_lock_pin = $realtime;
          last_bad = k;
          $fdisplay(fe, "lock_pin %0.3f", $realtime);
        end
      HOLD: begin
        if ((pe < 0.0 ? -pe : pe) > LOCK_PE_NS) last_bad = k;
        if (!lock) begin
          st = WAIT_LOCK;
          $fdisplay(fe, "lock_fell %0.3f", $realtime);
        end else if ($realtime - t_lock_pin >= HOLD_NS && (k - last_bad) * TREF_NS >= HOLD_NS
                     && k > P_CHECK + P_MAX) begin
          g_set = u_logic.g;
          per = find_period(k);
          for (ip = 0; ip < per; ip = ip + 1) pat[ip] = sh[(k - per + 1 + ip) & 16'hffff];
          // the pattern's position 0 is cycle k - per + 1
          nst = per == 0 ? N_STATES : (per <= N_STATES ? per : N_STATES);
          $fdisplay(fe, "hold_end %0.3f g %0d period %0d states %0d", $realtime, g_set, per, nst);
          snapshot(-1, 1);
          st = READY;
          j = 0;
          waited = 0;
          gap = 0;
        end
      end
      READY: begin
        waited = waited + 1;
        gap = gap + 1;
        pos = per == 0 ? 0 : (per <= N_STATES ? j : j * per / N_STATES);
        // the gain back within twice its settled word (at ss it hovers over the floor for
        // microseconds after a step); after WAIT_MAX cycles any cycle is taken
        if (gap >= GAP_CYCLES && ((u_logic.g <= 2 * g_set && (per == 0 || in_state(k, pos)))
                                  || waited >= WAIT_MAX)) begin
          // a step may come while the gain is still up (ff), so the base is a longer mean
          base = mean_pe(k, BASE_CYCLES);
          snapshot(j, per != 0 && waited < WAIT_MAX);
          $fdisplay(fe, "step_gain %0d %0d %0d", j, u_logic.g, waited);
          step_req = 1'b1;
          st = STEPPING;
          since = 0;
        end
      end
      STEPPING: begin
        since = since + 1;
        avg = mean_pe(k, per == 0 ? 2 * N_STATES : per);
        if (since > 2 + (per == 0 ? N_STATES : per)
            && avg - base < 0.1 * STEP_NS && avg - base > -0.1 * STEP_NS) begin
          $fdisplay(fe, "settled %0d %0.3f %0d", j, $realtime, since);
          j = j + 1;
          waited = 0;
          gap = 0;
          st = j >= nst ? FINISH : READY;
        end else if (since > STEP_MAX) begin
          $fdisplay(fe, "unsettled %0d %0.3f", j, $realtime);
          st = FINISH;
        end
      end
      FINISH: begin
        gap = gap + 1;
        if (gap >= TAIL_CYCLES) done = 1'b1;
      end
    endcase
    $fflush(fd);
    $fflush(fe);
  end
endmodule
