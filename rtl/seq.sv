`timescale 1ns/1ps
// seq: start-up sequencer on FCLK. Owns the band register and drives the
// search, the filter, the ALGC and the lock detector through their modes.
//   RESET   held in restart (register bit or a write of N): reset code
//           (band 8, F 128, g 1); leaves to SEARCH when restart falls.
//   SEARCH  band_search sets band and fine; no proportional word (its
//           bang-bang steps would bias the counts); ends with the I preset.
//   RESYNC  wake restarts the divider on a REF edge (SYNC low one REF
//           cycle): capture starts within one CK of zero phase instead of
//           anywhere in the reference period (up to ~1 us of slewing).
//   PULLIN  g = 1 (ALGC held): one 8-cycle transfer window captures the
//           phase and moves a standby drift or the search's residual into I
//           (with U normalised the step at g = 1 is about 5 % of f, so a 2 %
//           drift is held by the proportional path alone); then XFER from
//           2^-1. After the resync it first waits for the PROP word to reach
//           the DCR.
//   XFER    the transfer (R1) as a gain schedule: windows from sign change to
//           sign change (8 cycles down to 2^-2, then 16, whose finer mean leaves
//           TRACK less to take) move the mean proportional correction into I; a window that held the phase (sign mean <= 3/4) lets the next
//           run at a quarter of the gain, one that did not runs again (at most
//           12). After a wake or the resync: 2^-1, 2^-3, then TRACK at 2^-5;
//           after a loss of lock or a rail band move: 1, 2^-2, 2^-4, TRACK.
//           The windows at g = 1 and 2^-1 read high on the concave fine curve
//           by a known amount a code (pi_filter takes it out).
//   TRACK   the ALGC runs (down to g_min, up on runs), but does not fall
//           until a first window at the entry gain has held; lock detection;
//           16-cycle transfer windows go on until lock and the end of the
//           gain's descent, then one last 128-cycle window, then the
//           background transfer: windows of 2^XBG cycles for as long as the
//           gain stays within 2 g_min (F9, F18). A fine code near a rail walks
//           the band through the vernier (below). Loss of lock: CAPTURE at g = 1.
//   CAPTURE after a loss of lock: g = 1, waits for the first sign change.
//   FREEZE  standby: I, the ALGC and the state held, lock dropped; the wake
//           gain is loaded at entry and the acknowledge waits until its PROP
//           word is in the DCR (FCLK stops with SYNC: no later chance).
//           Leaves when the request falls (FCLK runs again): to PULLIN with
//           codes valid, else to SEARCH (second review, case 3).
// Every window opens only once the DCR holds a word taken after the last I
// move or gain load (the word crossing's ~5 cycles), or it would count the
// old bias a second time.
// Band moves (F9, F19; architecture, Operation). The code is (band, v): the
// ring has 14 band units and the vernier, a 15th unit of 16 sub-units; band
// b < 15 is b units off with v sub-units off (0..16), band 15 every capacitor
// off (dco_code). (b, 16) runs as (b + 1, 0) but for a residual of 5 to 10 %
// of a band step on the drawn ring (the swap); (14, 16) is band 15 itself.
//   Acquisition (CAPTURE, XFER), I at RAIL_LO / RAIL_HI: one whole band (v
//     kept, 0 into band 15), I re-centred through the fine curve L
//     (band_search's rc_up, rc_dn); at band 15 and 0 the rail event. XFER
//     starts its schedule again at g = 1. Only the walk moves v.
//   Tracking (TRACK), I at WALK_LO / WALK_HI: the vernier walk, one move at
//     a time, each waiting for I to settle before the next:
//       up:   v < 16: v + 1 (a sub-step; from (14, 15) it lands on (15, 0));
//             v = 16, band < 14: the swap to (band + 1, 0); band 15: the
//             rail event
//       down: band 15: a sub-step to (14, 15); v = 0, band > 0: the swap to
//             (band - 1, 16);  v > 0: v - 1;  band 0, v = 0: the rail event
//     Each move is compensated in I on the same FCLK edge (the band and v
//     wait one cycle for the filter's adjust, so the word crossing never
//     takes one without the other; R4) by the move's learnt fine code: four
//     values (sub-step and swap, walking up at the top rail and walking down
//     at the bottom one, where the fine gain differs up to 7:1), each the
//     integrator's settled change over the last move of its kind; before the
//     first, from the search's band step B (units of L): a sub-step
//     rho.B/16, a swap (1 - rho).B, rho = 1 - VRES/128 (register MON[7:4]),
//     through the local codes a unit of L (band_search's cpl; B is measured
//     by the search even when it does not bracket the target). A move loads
//     the gain 2^-SBN (a first of its kind, every swap, the first sub-step
//     after a swap) or 2^-SBL (a learnt sub-step), the same step in % of f at
//     both rails since U is normalised to the fine gain (a sixteenth of ss's
//     15 % top band step is 0.9 % of f). The ALGC is held at that gain until the move's
//     first transfer window ends, then may not fall until a window at that
//     gain held; windows are 8 cycles until the move is learnt: the
//     proportional path carries the compensation's error while the windows
//     move it into I. I has settled once two windows in a row found little
//     left to move (sign mean <= 1/4) and the last one's I is in the DCR; a
//     move whose compensation lost lock is learnt once TRACK settles again.
//     Every move drops the open transfer window (pi_filter) and the next one
//     opens on a word taken after it: one writer on I at a time (F18).
//   Bands never wrap (R6); the rail event raises the sticky flag.
// Open loop (register): in PULLIN, XFER, TRACK and CAPTURE, I, the ALGC, the
// lock detector and the state are held (the monitor's frequency test).
module seq #(
  parameter logic [7:0] RAIL_LO = 8'd8,
  parameter logic [7:0] RAIL_HI = 8'd247,
  // the transfer schedule: windows at g = 1, then 2^-XSTEP of the last, TRACK
  // (the ALGC) from 2^-TRK on; windows of 8 cycles down to 2^-XK8, else 16
  parameter logic [3:0] XSTEP = 4'd2,
  parameter logic [3:0] TRK   = 4'd5,
  parameter logic [3:0] XK8   = 4'd2,
  // the vernier walk in TRACK: thresholds on I (inside the acquisition rails,
  // so that a walk has codes left while it settles), the gain a move loads
  // (first of its kind, learnt), the background transfer's window 2^XBG (128 cycles: a
  // stronger background integral raised the jitter transfer's peaking to 1.5 dB; a drift
  // is taken by 16-cycle windows once the gain rises)
  parameter logic [7:0] WALK_LO = 8'd24,
  parameter logic [7:0] WALK_HI = 8'd232,
  parameter logic [3:0] SBN   = 4'd4,
  parameter logic [3:0] SBL   = 4'd5,
  parameter logic [2:0] XBG   = 3'd7,
  parameter bit         DRC   = 1'b1     // take the drift's share out of a learnt compensation
) (
  input  logic        clk,            // FCLK
  input  logic        rst_n,
  input  logic        stby_req,       // synchronised levels from REF
  input  logic        restart,
  input  logic        open_loop,
  input  logic        cv,             // codes valid
  input  logic [3:0]  pre_band,       // host code preset (valid with cv in RESET: F20)
  input  logic [7:0]  pre_fine,
  input  logic        e,              // sign
  input  logic        g_low,          // ALGC gain within 2 g_min: descent over
  input  logic        g_rise,         // ALGC gain above 2^-6: a drift the proportional path carries
  output logic        g_load,         // ALGC: load the schedule's gain 2^-g_ls
  output logic [3:0]  g_ls,
  input  logic        xfer_fine,      // the last window held the phase (sign mean <= 3/4)
  input  logic        xfer_small,     // the last window had little left to move (sign mean <= 1/4)
  output logic        rs_req,         // toggle: restart the divider on a REF edge (wake)
  input  logic        rs_ack,         // synchronised acknowledge toggle
  input  logic        xload,          // the DCO word crossing took a word
  input  logic        xbusy,          // the DCO word crossing is delivering a word
  // band_search
  output logic        bs_start, bs_abort,
  input  logic        bs_code_set, bs_done, bs_not_br, bs_lim,
  input  logic [3:0]  bs_band,
  input  logic [7:0]  bs_fine, bs_bstep,
  input  logic signed [9:0] rc_up, rc_dn,   // a whole band's re-centre through L (codes)
  input  logic [9:0]  cpl,            // codes a unit of L at I (Q2.8)
  input  logic [3:0]  vres,           // the swap's residual, 1 - rho, in 1/128 of a band
  // pi_filter
  output logic        p_en, int_en, pi_hold, pi_load, pi_adj, xfer_start,
  output logic [7:0]  pi_load_val,
  output logic signed [17:0] pi_adj_val,   // I += pi_adj_val / 256 (codes)
  output logic [2:0]  xfer_k,
  input  logic        xfer_busy, xfer_done,
  input  logic [7:0]  i_int,
  input  logic [23:0] w_i,            // I, 8.16
  // algc
  output logic        g_en, g_nofall, g_init, g_wake,
  // lock_detect
  output logic        ld_en, ld_clear,
  input  logic        ld_lock, ld_lost,
  // state
  output logic [3:0]  band,
  output logic [4:0]  vern,           // vernier v: sub-units off, 0..16
  output logic [3:0]  state,
  output logic        stby_ack, in_restart, lock_f,
  output logic        ev_rail, ev_search, // toggles: sticky flags in REF
  output logic        hb                  // heartbeat: toggles every 4 cycles
);
  typedef enum logic [3:0] {ST_RESET, ST_SEARCH, ST_CAPTURE, ST_XFER, ST_TRACK,
                            ST_FREEZE, ST_PULLIN, ST_RESYNC} st_t;
  st_t st;
  logic [6:0] cnt;
  logic [4:0] nx;
  logic       woke, e_d, rail_done;
  logic [6:0] holdoff;
  logic [2:0] hbc;
  logic       xlong, fin_done;        // TRACK: the last, long transfer window
  logic       xbg, xl_run, fin_over;  // TRACK: a background window; a long one runs; it ended
  logic       xq_run;                 // TRACK: the running window is a long or a background one
  logic       bv_pend;                // a move's band and v wait one cycle for I's adjust (R4)
  logic [3:0] band_n;
  logic [4:0] vern_n;
  logic       wk_busy;                // TRACK: a walk move waits for I to settle
  logic [1:0] wk_n;                   // windows in a row with little left to move since the move
  logic       wk_frz;                 // the ALGC held at the move's gain until its first window ends
  logic       sw_new;                 // a swap came since the last learnt sub-step (a new band)
  logic [1:0] wk_k;                   // its kind {down, swap}: 0 sub-step up, 1 swap up,
                                      // 2 sub-step down, 3 swap down
  logic [15:0] wk_ref;                // I (8.8) just before its adjust
  logic signed [16:0] lc [0:3];       // learnt compensations, 8.8 codes (magnitude, signed)
  // the drift's share of a settled change: I moved by dr_d (8.8) over dr_t1
  // cycles from the last settle (or TRACK entry) to the move; the settle took
  // dr_t cycles more, in which the drift moved I by dr_d.dr_t/dr_t1 (divu)
  logic [15:0] dr_i0;                 // I (8.8) at the last settle or TRACK entry
  logic signed [16:0] dr_d;
  logic [15:0] dr_t, dr_t1;           // cycles (up to 1.3 ms; the baseline restarts there)
  logic        dv_start, dv_busy, dv_done, lrn_pend;
  logic [15:0] dv_q;
  logic signed [16:0] lrn_raw;
  logic [16:0] dr_a;                  // |dr_d|
  assign dr_a = dr_d[16] ? 17'(-dr_d) : 17'(dr_d);
  divu #(.NW(34), .DW(16), .QW(16), .QB(2)) u_dv (
    .clk(clk), .rst_n(rst_n), .start(dv_start),
    .num(34'(dr_a) * 34'(dr_t)), .den(dr_t1),
    .busy(dv_busy), .done(dv_done), .q(dv_q));
  logic [3:0] lv;                     // learnt valid
  logic       xs_wait, xs_taken;      // the last I move is not yet in the DCR
  logic [3:0] gsh;                    // XFER: the schedule's gain, 2^-gsh
  logic       pwait;                  // PULLIN after the resync: the PROP word not yet in the DCR
  logic       tk_hold;                // TRACK: no transfer has held at the entry gain yet
  logic [1:0] wcnt;                   // FREEZE, RESYNC: cycles since entry
  logic       wtaken, wdone;          // FREEZE, RESYNC: a word taken after entry, delivered
  logic       rs_sent;                // RESYNC: the divider's restart requested
  logic       cap_init;               // CAPTURE entered in open loop: load g = 1 when it ends
  logic       cut;                    // RESET: a running search was cut, wait before the next

  assign state      = st;
  assign in_restart = (st == ST_RESET);
  assign stby_ack   = (st == ST_FREEZE) && wdone;   // the wake word is in the DCR
  assign lock_f     = (st == ST_TRACK) && ld_lock;
  assign hb         = hbc[2];

  wire active = (st == ST_CAPTURE) || (st == ST_XFER) || (st == ST_TRACK) || (st == ST_PULLIN);
  wire run_f  = active && !open_loop;

  always_comb begin
    p_en    = (st != ST_RESET) && (st != ST_SEARCH) && (st != ST_RESYNC);
    int_en  = run_f && (st != ST_PULLIN);
    pi_hold = !run_f;
    g_en    = run_f && (st == ST_TRACK) && !wk_frz;   // held at the schedule's gain until TRACK,
                                                      // and at a walk move's until its first window
    // the descent waits for the first TRACK window that held the phase at the
    // entry gain: the schedule's last window leaves up to a fraction of an LSB
    // (more where the ring's gain per code is curved), which a gain falling at
    // gamma2 a cycle outruns before a window can measure it (a surge after lock)
    g_nofall = tk_hold;
    // the lock detector also watches a locked loop in open loop (the monitor's
    // frequency test): its loss drops lock while the filter stays held (F7)
    ld_en   = (st == ST_TRACK) && (run_f || (active && ld_lock));
    // 8 cycles at g >= 2^-XK8 in XFER and after a walk move until it is learnt (the
    // compensation's error goes into I before a run of equal signs drops lock), else 16
    xfer_k  = xlong ? 3'd7 : (xbg ? XBG : (((st == ST_XFER && gsh <= XK8) || st == ST_PULLIN || (st == ST_TRACK && wk_busy)) ? 3'd3 : 3'd4));
  end

  // the first estimates of a walk move (8.8 codes), from the search's band
  // step B (units of L) through the local codes a unit of L:
  //   sub-step rho.B/16 = B.(128 - VRES).cpl / 2^11,  swap (1 - rho).B = B.VRES.cpl / 2^7
  logic [27:0] e_sub, e_sw;
  logic        w_up, w_dn, w_can;
  logic [1:0]  w_k;
  logic signed [16:0] w_c;           // the move's compensation magnitude (8.8 codes)
  logic [4:0]  mv_v;
  logic [3:0]  mv_b;
  always_comb begin
    e_sub = (28'(bs_bstep) * 28'(9'd128 - {5'd0, vres}) * 28'(cpl)) >> 11;
    e_sw  = (28'(bs_bstep) * 28'(vres) * 28'(cpl)) >> 7;
    w_up  = (i_int >= WALK_HI);
    w_dn  = (i_int <= WALK_LO);
    mv_b  = band; mv_v = vern; w_k = 2'd0; w_can = 1'b0;
    // band 15 is the ring's top (its 14 units and the vernier off: dco_code), so band 14
    // walked to v = 16 is band 15 itself: that sub-step lands on (15, 0), and a walk down
    // from band 15 is a sub-step to (14, 15); band 15 has no vernier to walk
    if (w_up) begin
      if (band == 4'd15)      ;                       // the top: the rail event
      else if (vern != 5'd16) begin
        w_k = 2'd0; w_can = 1'b1;
        if (band == 4'd14 && vern == 5'd15) begin mv_b = 4'd15; mv_v = 5'd0; end
        else mv_v = vern + 5'd1;
      end else begin w_k = 2'd1; mv_b = band + 4'd1; mv_v = 5'd0; w_can = 1'b1; end
    end else if (w_dn) begin
      if (band == 4'd15)                begin w_k = 2'd2; mv_b = 4'd14; mv_v = 5'd15; w_can = 1'b1; end
      else if (vern == 5'd0 && band != 4'd0) begin w_k = 2'd3; mv_b = band - 4'd1; mv_v = 5'd16; w_can = 1'b1; end
      else if (vern != 5'd0)           begin w_k = 2'd2; mv_v = vern - 5'd1; w_can = 1'b1; end
    end
    if (lv[w_k])     w_c = lc[w_k];
    else if (w_k[0]) w_c = (e_sw  > 28'hffff) ? 17'sh0ffff : $signed({1'b0, e_sw[15:0]});
    else             w_c = (e_sub > 28'hffff) ? 17'sh0ffff : $signed({1'b0, e_sub[15:0]});
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) hbc <= '0;
    else        hbc <= hbc + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= ST_RESET; cnt <= '0; nx <= '0; rs_req <= 1'b0; pwait <= 1'b0;
      xlong <= 1'b0; fin_done <= 1'b0;
      wcnt <= '0; wtaken <= 1'b0; wdone <= 1'b0; xs_wait <= 1'b0; xs_taken <= 1'b0; rs_sent <= 1'b0;
      gsh <= '0; g_load <= 1'b0; g_ls <= '0; tk_hold <= 1'b0;
      woke <= 1'b0; e_d <= 1'b0; band <= 4'd8; cap_init <= 1'b0; cut <= 1'b0;
      bs_start <= 1'b0; bs_abort <= 1'b0; pi_load <= 1'b0; pi_load_val <= 8'd128;
      pi_adj <= 1'b0; pi_adj_val <= '0; xfer_start <= 1'b0; g_init <= 1'b0; g_wake <= 1'b0;
      ld_clear <= 1'b1; holdoff <= '0; ev_rail <= 1'b0; ev_search <= 1'b0; rail_done <= 1'b0;
      vern <= '0; xbg <= 1'b0; xl_run <= 1'b0; xq_run <= 1'b0; fin_over <= 1'b0; bv_pend <= 1'b0; band_n <= 4'd8;
      vern_n <= '0; wk_busy <= 1'b0; wk_n <= '0; wk_k <= '0; wk_frz <= 1'b0; sw_new <= 1'b0; wk_ref <= '0; lv <= '0;
      for (int i = 0; i < 4; i++) lc[i] <= '0;
      dr_i0 <= '0; dr_d <= '0; dr_t <= '0; dr_t1 <= '0; dv_start <= 1'b0; lrn_pend <= 1'b0; lrn_raw <= '0;
    end else begin
      dv_start <= 1'b0;
      bs_start <= 1'b0; bs_abort <= 1'b0; pi_load <= 1'b0; pi_adj <= 1'b0;
      xfer_start <= 1'b0; g_init <= 1'b0; g_wake <= 1'b0; ld_clear <= 1'b0; g_load <= 1'b0;
      if (run_f) e_d <= e;
      if (st != ST_TRACK) begin xlong <= 1'b0; fin_done <= 1'b0; xbg <= 1'b0; fin_over <= 1'b0; end
      if (xfer_start) begin xl_run <= xlong; xq_run <= xlong | xbg; end
      if (xfer_done) xq_run <= 1'b0;
      if (xfer_done && xl_run) begin fin_over <= 1'b1; xl_run <= 1'b0; end
      if (st != ST_TRACK || (run_f && xfer_done && xfer_fine)) tk_hold <= 1'b0;
      // a transfer moved I: the next window opens only
      // once a word taken after the move is in the DCR (the crossing's ~5
      // cycles), or that window would count the old bias a second time
      if (xfer_done || g_load || pi_adj || bv_pend || st == ST_RESYNC) begin   // an I move or a new PROP word
        xs_wait <= 1'b1; xs_taken <= 1'b0;
      end else if (xs_wait) begin
        if (xload) xs_taken <= 1'b1;
        if (xs_taken && !xbusy) xs_wait <= 1'b0;
      end
      // standby entry: acknowledge once a word carrying the wake gain's PROP
      // (taken two cycles or more after entry) has reached the PSC side; the
      // resync: restart the divider once the code to lock on is there
      if (st != ST_RESYNC) rs_sent <= 1'b0;
      if (st != ST_FREEZE && st != ST_RESYNC) begin
        wcnt <= '0; wtaken <= 1'b0; wdone <= 1'b0;
      end else begin
        if (wcnt != 2'd3) wcnt <= wcnt + 1'b1;
        if (wcnt >= 2'd2 && xload) wtaken <= 1'b1;
        if (wtaken && !xbusy) wdone <= 1'b1;
      end
      if (holdoff != '0 && run_f) holdoff <= holdoff - 1'b1;
      if (bs_not_br || bs_lim) ev_search <= ~ev_search;

      if (stby_req && st != ST_FREEZE) begin
        if (st == ST_SEARCH) bs_abort <= 1'b1;
        // the wake gain goes in now, so that its PROP word is in the DCR when
        // the ring restarts (FCLK stops with SYNC: no cycle to send it later)
        if (st != ST_RESET && st != ST_SEARCH) g_wake <= 1'b1;
        ld_clear <= 1'b1; st <= ST_FREEZE;
      end else if (restart && st != ST_FREEZE && st != ST_RESET) begin
        bs_abort <= 1'b1; ld_clear <= 1'b1; st <= ST_RESET;
        if (st == ST_SEARCH) begin cut <= 1'b1; cnt <= '0; end
      end else case (st)
        ST_RESET: begin
                    band <= 4'd8; vern <= '0; pi_load <= 1'b1; pi_load_val <= 8'd128; g_init <= 1'b1;
                    ld_clear <= 1'b1; woke <= 1'b0; lv <= '0;   // a new search measures B again
                    // A search cut by a restart leaves a tag on its way to REF, or a window
                    // open there: the next search waits 128 cycles, so that REF sees the old
                    // one end and drops them, or its first window counts a code that moves.
                    if (cut) begin
                      cnt <= cnt + 1'b1;
                      if (cnt == 7'd127) cut <= 1'b0;
                    end else if (!restart && cv) begin
                      // codes valid in restart: a host preset (F20); pull in on it
                      band <= pre_band; vern <= '0; pi_load_val <= pre_fine; cnt <= '0;
                      st <= ST_RESYNC;
                    end else if (!restart) begin bs_start <= 1'b1; st <= ST_SEARCH; end
                  end
        ST_SEARCH: begin
                    vern <= '0;                   // the search leaves the vernier at v = 0
                    if (bs_code_set) begin band <= bs_band; pi_load <= 1'b1; pi_load_val <= bs_fine; end
                    if (bs_done) begin
                      band <= bs_band; pi_load <= 1'b1; pi_load_val <= bs_fine;
                      g_init <= 1'b1; cnt <= '0; woke <= 1'b0;
                      st <= ST_RESYNC;
                    end
                  end
        ST_CAPTURE: if (run_f && cap_init) begin
                    g_init <= 1'b1; cap_init <= 1'b0; cnt <= '0;   // open loop released
                  end else if (run_f) begin
                    cnt <= cnt + 1'b1;
                    if ((cnt != '0 && e != e_d) || cnt == 7'd63) begin
                      nx <= '0; gsh <= '0; g_load <= 1'b1; g_ls <= '0; st <= ST_XFER;
                    end
                  end
        ST_XFER:  if (run_f && xfer_done) begin
                    // the gain schedule: a window that held the phase (sign mean
                    // <= 1/2) leaves a residual of a fraction of its step over its
                    // length, so the next window runs at a quarter of the gain; one
                    // that did not runs again at the same gain. After the window at
                    // 2^-2 the ALGC takes over at 2^-4 (TRACK).
                    nx <= nx + 1'b1;
                    if (xfer_fine || nx == 5'd11) begin
                      g_load <= 1'b1; g_ls <= gsh + XSTEP; gsh <= gsh + XSTEP;
                      if (gsh + XSTEP >= TRK) begin g_ls <= TRK; ld_clear <= 1'b1; tk_hold <= 1'b1; st <= ST_TRACK; end
                    end
                  end else if (run_f && !xfer_busy && !xfer_start && !xs_wait) begin
                    xfer_start <= 1'b1;     // next window, once the last one's I is in the DCR
                  end
        ST_TRACK: begin
                  if (ld_lost) begin
                    // in open loop the gain stays held until the host releases it
                    cnt <= '0; woke <= 1'b0; st <= ST_CAPTURE;
                    if (run_f) g_init <= 1'b1; else cap_init <= 1'b1;
                  end else if (run_f && g_rise && xfer_busy && xq_run && !xfer_start && !pi_adj && !bv_pend) begin
                    // the gain rose in a long or background window (a drift): its
                    // average restarts in a 16-cycle window, which moves the drift
                    // into I before the ALGC's geometric rise overshoots (F18)
                    xfer_start <= 1'b1; xlong <= 1'b0; xbg <= 1'b0;
                  end else if (run_f && !xfer_busy && !xfer_start && !xs_wait && !pi_adj && !bv_pend) begin
                    // until lock and the end of the gain's descent: the mean into I
                    // every 16 cycles; then one window of 128 cycles, whose finer
                    // mean leaves the sign nearly unbiased at g_min; then the
                    // background transfer, windows of 2^XBG cycles (F9, F18)
                    if (!ld_lock || !g_low) begin
                      xfer_start <= 1'b1; xlong <= 1'b0; xbg <= 1'b0;
                    end else if (!fin_done) begin
                      xfer_start <= 1'b1; xlong <= 1'b1; xbg <= 1'b0; fin_done <= 1'b1;
                    end else if (fin_over) begin
                      xfer_start <= 1'b1; xlong <= 1'b0; xbg <= 1'b1;
                    end
                  end
                  if (run_f && !g_low) begin fin_done <= 1'b0; fin_over <= 1'b0; end
                  end
        ST_FREEZE: if (!stby_req) begin
                    if (restart)  st <= ST_RESET;
                    else if (cv) begin          // the wake PROP word is in the DCR (ack waited)
                      cnt <= '0; woke <= 1'b1; pwait <= 1'b0; st <= ST_PULLIN;
                    end
                    else begin
                      band <= 4'd8; vern <= '0; pi_load <= 1'b1; pi_load_val <= 8'd128; lv <= '0;
                      bs_start <= 1'b1; st <= ST_SEARCH;
                    end
                  end
        // the divider restarts once the code to lock on is in the DCR: a restart
        // while the last search code (or the reset code before a preset) still
        // ran left the first comparison up to 16 ns off, and the pull-in's window
        // took that capture for a drift
        ST_RESYNC: if (!rs_sent) begin
                    if (wdone) begin rs_req <= ~rs_req; rs_sent <= 1'b1; end
                  end else if (rs_ack == rs_req) begin   // the divider restarted on a REF edge
                    cnt <= '0; pwait <= 1'b1; st <= ST_PULLIN;
                  end
        ST_PULLIN: if (run_f && pwait) begin
                    if (!xs_wait) pwait <= 1'b0;   // after the resync: PROP not in the DCR yet
                  end else if (run_f && xfer_done) begin
                    // a drift of up to 2 % left a residual of a fraction of the step
                    // at g = 1 (the window's resolution), which 2^-1 holds: the
                    // schedule saves its first octaves
                    nx <= '0; gsh <= 4'd1; g_load <= 1'b1; g_ls <= 4'd1; st <= ST_XFER;
                  end else if (run_f && !xfer_busy && !xfer_start && !xs_wait) begin
                    xfer_start <= 1'b1;
                  end
        default:  st <= ST_RESET;
      endcase

      // band moves: the band and v follow I's adjust by one cycle, so that both
      // change on one FCLK edge and the word crossing never takes one alone (R4)
      if (bv_pend) begin band <= band_n; vern <= vern_n; bv_pend <= 1'b0; end
      // a move whose compensation lost lock is still learnt once TRACK settles
      // again (else a poor first estimate would be used again at every move);
      // standby, restart, a search or an acquisition band move drop it
      if (st != ST_TRACK && st != ST_CAPTURE && st != ST_XFER) wk_busy <= 1'b0;
      // a walk move has settled once two transfer windows in a row found little
      // left to move (sign mean <= 1/4) and the last one's I is in the DCR (a
      // drift keeps the gain up, so the descent's end is no test, and a drift's
      // share of the change grows with the time taken): learn its compensation
      // as the integrator's change since the move (its adjust included)
      // a move's first window carries its compensation's error at the move's gain:
      // the ALGC neither rises (a geometric surge past 2^-2 dropped lock with the
      // phase within 80 ps, ss) nor falls until it ends
      if (st != ST_TRACK || (run_f && xfer_done)) wk_frz <= 1'b0;
      if (st != ST_TRACK) wk_n <= '0;
      else if (run_f && wk_busy && xfer_done) wk_n <= xfer_small ? ((wk_n == 2'd3) ? wk_n : wk_n + 1'b1) : 2'd0;
      if (run_f) begin
        if (dr_t != 16'hffff) dr_t <= dr_t + 1'b1;
        else if (!wk_busy) begin dr_i0 <= w_i[23:8]; dr_t <= '0; end   // a fresh baseline
      end
      if (st != ST_TRACK) begin lrn_pend <= 1'b0; if (!wk_busy) begin dr_i0 <= w_i[23:8]; dr_t <= '0; end end
      if (st == ST_TRACK && run_f && wk_busy && wk_n >= 2'd2 && !xs_wait && !lrn_pend) begin
        // the change since the move (its kind's sign), less the drift's share
        lrn_pend <= 1'b1; dv_start <= 1'b1;
        lrn_raw <= wk_k[1] ? $signed({1'b0, w_i[23:8]}) - $signed({1'b0, wk_ref})
                           : $signed({1'b0, wk_ref}) - $signed({1'b0, w_i[23:8]});
        dr_i0 <= w_i[23:8];
      end
      if (lrn_pend && dv_done) begin
        // the drift moved I by sgn(dr_d).q over the settle: an up move's change
        // is wk_ref - I, a down move's I - wk_ref
        wk_busy <= 1'b0; lv[wk_k] <= 1'b1; lrn_pend <= 1'b0; dr_t <= '0;
        if (!wk_k[0]) sw_new <= 1'b0;
        lc[wk_k] <= !DRC ? lrn_raw : lrn_raw + ((dr_d[16] == wk_k[1]) ? $signed({1'b0, dv_q}) : -$signed({1'b0, dv_q}));
      end
      if (run_f && (st == ST_CAPTURE || st == ST_XFER || st == ST_TRACK) && !stby_req && !restart &&
          !bv_pend && !pi_adj && holdoff == '0) begin
        if (st == ST_TRACK) begin
          // tracking: the vernier walk, one move at a time
          if ((w_up || w_dn) && !wk_busy) begin
            if (w_can) begin
              pi_adj <= 1'b1;
              pi_adj_val <= w_up ? -18'(w_c) : 18'(w_c);
              band_n <= mv_b; vern_n <= mv_v; bv_pend <= 1'b1;
              wk_busy <= 1'b1; wk_n <= '0; wk_k <= w_k; wk_ref <= w_i[23:8];
              dr_d <= $signed({1'b0, w_i[23:8]}) - $signed({1'b0, dr_i0}); dr_t1 <= (dr_t == '0) ? 16'd1 : dr_t;
              dr_t <= '0;
              // a swap's residual differs from band to band (1.8 % of a band step at
              // band 8, 5 % at 14, measured): every swap loads 2^-SBN
              // the first sub-step in a new band (after a swap) as a first of its kind:
              // the sub-step in codes follows the band's step, which is not the same in
              // every band (ss: 10 to 15 % apart at the top)
              // (2^-SBN is 0.3 % of f at every code, U being normalised: as much as the
              // limit cycle allows inside +-100 ps, and the first estimate's error at ss's
              // top bands, 0.2 % of f; the ALGC held)
              g_load <= 1'b1; tk_hold <= 1'b1;
              g_ls <= (lv[w_k] && !w_k[0] && !sw_new) ? SBL : SBN;
              wk_frz <= 1'b1;
              if (w_k[0]) sw_new <= 1'b1;
              fin_done <= 1'b0; fin_over <= 1'b0; rail_done <= 1'b0;
            end else begin                      // band 15 (the top), or band 0 at v = 0
              if (!rail_done) ev_rail <= ~ev_rail;
              rail_done <= 1'b1; holdoff <= 7'd64;
            end
          end else if (!w_up && !w_dn) rail_done <= 1'b0;
        end else begin
          // acquisition: a whole band (v kept), I re-centred through L; the
          // rail event at band 15 and 0 (a jump of v there re-centred by L over-
          // shot at ss, whose top band step is ~15 % of f, and the loop went back
          // and forth between (15, 16) and (14, 16): the walk alone moves v)
          if (i_int >= RAIL_HI) begin
            if (band != 4'd15) begin
              pi_adj <= 1'b1; bv_pend <= 1'b1;
              band_n <= band + 1'b1; vern_n <= (band == 4'd14) ? 5'd0 : vern; pi_adj_val <= 18'(rc_up) <<< 8; wk_busy <= 1'b0;
              if (st == ST_XFER) begin          // acquisition: the schedule again from g = 1
                g_load <= 1'b1; g_ls <= '0; gsh <= '0; nx <= '0;
              end
              rail_done <= 1'b0;
            end else begin
              if (!rail_done) ev_rail <= ~ev_rail;
              rail_done <= 1'b1;
            end
            holdoff <= 7'd64;
          end else if (i_int <= RAIL_LO) begin
            if (band != 4'd0) begin
              pi_adj <= 1'b1; bv_pend <= 1'b1;
              band_n <= band - 1'b1; vern_n <= vern; pi_adj_val <= 18'(rc_dn) <<< 8; wk_busy <= 1'b0;
              if (st == ST_XFER) begin
                g_load <= 1'b1; g_ls <= '0; gsh <= '0; nx <= '0;
              end
              rail_done <= 1'b0;
            end else begin
              if (!rail_done) ev_rail <= ~ev_rail;
              rail_done <= 1'b1;
            end
            holdoff <= 7'd64;
          end else rail_done <= 1'b0;
        end
      end
    end
endmodule
