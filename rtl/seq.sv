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
//   PULLIN  g = 1 (ALGC held), I held but for the ramp: once the sign has
//           held for 4 cycles, I follows the proportional correction at 1/8
//           of it a cycle, in batches of 6 cycles (a drift, or the search's
//           residual); a batch after which the run still holds 6 cycles lets
//           another go (a 2 % drift is ~50 LSB where a code is 0.04 % of f);
//           left at the first sign change after 8 cycles. After the resync it
//           first waits for the PROP word to reach the DCR.
//   XFER    the transfer (R1) as a gain schedule: windows from sign change to
//           sign change (8 cycles at g = 1, 2^-2 and 2^-4) move the mean
//           proportional correction into I; a window that held the phase
//           (sign mean <= 3/4) lets the next run at a quarter of the gain,
//           one that did not runs again (at most 12). After the window at
//           2^-4 the ALGC takes over at 2^-5: with the search aimed at the
//           middle of the fine curve the gain per code is near nominal, and
//           TRACK entered at 2^-4 left up to 1.5 LSB to a loop whose step was
//           2 LSB (a gain surge past 100 ps after lock on the ss table). (The
//           window at g = 1 reads high on a concave code-to-frequency curve:
//           the filter's dead zone and the window at 2^-2 take it out.) A rail
//           band move in XFER starts the schedule again at g = 1.
//   TRACK   the ALGC runs (down to g_min, up on runs), but does not fall
//           until a first window at the entry gain has held; lock detection;
//           16-cycle transfer windows go on until lock and the end of the
//           gain's descent, then one last 128-cycle window. A fine code at a
//           rail moves one band and re-centres I through the fine curve;
//           bands saturate at 0 and 15 with the rail event, never wrap (R6).
//           Loss of lock: CAPTURE at g = 1.
//   CAPTURE after a loss of lock: g = 1, waits for the first sign change.
//   FREEZE  standby: I, the ALGC and the state held, lock dropped; the wake
//           gain is loaded at entry and the acknowledge waits until its PROP
//           word is in the DCR (FCLK stops with SYNC: no later chance).
//           Leaves when the request falls (FCLK runs again): to PULLIN with
//           codes valid, else to SEARCH (second review, case 3).
// Every window opens only once the DCR holds a word taken after the last I
// move or gain load (the word crossing's ~5 cycles), or it would count the
// old bias a second time.
// Open loop (register): in PULLIN, XFER, TRACK and CAPTURE, I, the ALGC, the
// lock detector and the state are held (the monitor's frequency test).
module seq #(
  parameter logic [7:0] RAIL_LO = 8'd8,
  parameter logic [7:0] RAIL_HI = 8'd247,
  // the transfer schedule: windows at g = 1, then 2^-XSTEP of the last, TRACK
  // (the ALGC) from 2^-TRK on; windows of 8 cycles down to 2^-XK8, else 16
  parameter logic [3:0] XSTEP = 4'd2,
  parameter logic [3:0] TRK   = 4'd5,
  parameter logic [3:0] XK8   = 4'd4,
  parameter logic [2:0] RB    = 3'd6     // pull-in ramp cycles a batch (3/4 of the step)
) (
  input  logic        clk,            // FCLK
  input  logic        rst_n,
  input  logic        stby_req,       // synchronised levels from REF
  input  logic        restart,
  input  logic        open_loop,
  input  logic        cv,             // codes valid
  input  logic        e,              // sign
  input  logic        g_low,          // ALGC gain within 2 g_min: descent over
  output logic        g_load,         // ALGC: load the schedule's gain 2^-g_ls
  output logic [3:0]  g_ls,
  input  logic        xfer_fine,      // the last window held the phase (sign mean <= 3/4)
  output logic        rs_req,         // toggle: restart the divider on a REF edge (wake)
  input  logic        rs_ack,         // synchronised acknowledge toggle
  input  logic        xload,          // the DCO word crossing took a word
  input  logic        xbusy,          // the DCO word crossing is delivering a word
  // band_search
  output logic        bs_start, bs_abort,
  input  logic        bs_code_set, bs_done, bs_not_br, bs_lim,
  input  logic [3:0]  bs_band,
  input  logic [7:0]  bs_fine, bs_bstep,
  // pi_filter
  output logic        p_en, int_en, pi_hold, pi_load, pi_adj, xfer_start, ramp,
  output logic [7:0]  pi_load_val,
  output logic signed [9:0] pi_adj_val,
  output logic [2:0]  xfer_k,
  input  logic        xfer_busy, xfer_done,
  input  logic [7:0]  i_int,
  // algc
  output logic        g_en, g_nofall, g_init, g_wake,
  // lock_detect
  output logic        ld_en, ld_clear,
  input  logic        ld_lock, ld_lost,
  // state
  output logic [3:0]  band,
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
  logic [2:0] rl;                     // length of the current run of signs
  logic [2:0] rw;                     // PULLIN: cycles the run held after a ramp batch
  logic [2:0] rc;                     // PULLIN: ramp cycles so far (at most 6: 3/4 of the
                                      // step, the most a 2 % drift needs; the windows do the rest)
  logic       xlong, fin_done;        // TRACK: the last, long transfer window
  logic       xs_wait, xs_taken;      // the last I move is not yet in the DCR
  logic [3:0] gsh;                    // XFER: the schedule's gain, 2^-gsh
  logic       pwait;                  // PULLIN after the resync: the PROP word not yet in the DCR
  logic       tk_hold;                // TRACK: no transfer has held at the entry gain yet
  logic [1:0] wcnt;                   // FREEZE: cycles since entry
  logic       wtaken, wdone;          // FREEZE: a word with the wake gain taken, delivered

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
    g_en    = run_f && (st == ST_TRACK);   // held at the schedule's gain until TRACK
    // the descent waits for the first TRACK window that held the phase at the
    // entry gain: the schedule's last window leaves up to a fraction of an LSB
    // (more where the ring's gain per code is curved), which a gain falling at
    // gamma2 a cycle outruns before a window can measure it (a surge after lock)
    g_nofall = tk_hold;
    ld_en   = run_f && (st == ST_TRACK);
    // pull-in (after a wake or the resync): once the sign has held for 4 cycles
    // the ring drifted in standby, or the search left a residual (a phase offset
    // of up to one CK is gone in <= 4 cycles at g = 1): I follows the
    // proportional correction at 1/8 of it a cycle, at most 6 cycles (the I path
    // has ~5 cycles of latency through the word crossing: more overshoots)
    ramp    = run_f && (st == ST_PULLIN) && (rl >= 3'd3) && (e == e_d) && (rc != RB) && !pwait;
    xfer_k  = xlong ? 3'd7 : ((st == ST_XFER && gsh <= XK8) ? 3'd3 : 3'd4);   // 8 cycles at g >= 2^-XK8, else 16
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) hbc <= '0;
    else        hbc <= hbc + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= ST_RESET; cnt <= '0; nx <= '0; rl <= '0; rc <= '0; rw <= '0; rs_req <= 1'b0; pwait <= 1'b0;
      xlong <= 1'b0; fin_done <= 1'b0;
      wcnt <= '0; wtaken <= 1'b0; wdone <= 1'b0; xs_wait <= 1'b0; xs_taken <= 1'b0;
      gsh <= '0; g_load <= 1'b0; g_ls <= '0; tk_hold <= 1'b0;
      woke <= 1'b0; e_d <= 1'b0; band <= 4'd8;
      bs_start <= 1'b0; bs_abort <= 1'b0; pi_load <= 1'b0; pi_load_val <= 8'd128;
      pi_adj <= 1'b0; pi_adj_val <= '0; xfer_start <= 1'b0; g_init <= 1'b0; g_wake <= 1'b0;
      ld_clear <= 1'b1; holdoff <= '0; ev_rail <= 1'b0; ev_search <= 1'b0; rail_done <= 1'b0;
    end else begin
      bs_start <= 1'b0; bs_abort <= 1'b0; pi_load <= 1'b0; pi_adj <= 1'b0;
      xfer_start <= 1'b0; g_init <= 1'b0; g_wake <= 1'b0; ld_clear <= 1'b0; g_load <= 1'b0;
      // the ramp goes in batches of 6 cycles; a batch whose effect (after the
      // word crossing's ~5 cycles) has not broken the run lets another one go:
      // a drift larger than 3/4 of the step (where the ring's gain per code is
      // low, a 2 % drift is up to ~50 LSB) is followed without the overshoot
      // of an open-ended ramp (a phase offset breaks its run in fewer cycles)
      if (st != ST_PULLIN) begin rc <= '0; rw <= '0; end
      else if (ramp) rc <= rc + 1'b1;
      else if (rc == RB && run_f && !pwait) begin
        if (e != e_d) rw <= '0;
        else if (rw == 3'd5) begin rc <= '0; rw <= '0; end
        else rw <= rw + 1'b1;
      end
      if (run_f) begin
        e_d <= e;
        if (e == e_d) begin                  // run length of the sign
          if (rl != 3'd7) rl <= rl + 1'b1;
        end else rl <= '0;
      end
      if (st != ST_TRACK) begin xlong <= 1'b0; fin_done <= 1'b0; end
      if (st != ST_TRACK || (run_f && xfer_done && xfer_fine)) tk_hold <= 1'b0;
      // a transfer (or the pull-in ramp) moved I: the next window opens only
      // once a word taken after the move is in the DCR (the crossing's ~5
      // cycles), or that window would count the old bias a second time
      if (xfer_done || ramp || g_load || st == ST_RESYNC) begin   // an I move or a new PROP word
        xs_wait <= 1'b1; xs_taken <= 1'b0;
      end else if (xs_wait) begin
        if (xload) xs_taken <= 1'b1;
        if (xs_taken && !xbusy) xs_wait <= 1'b0;
      end
      // standby entry: acknowledge once a word carrying the wake gain's PROP
      // (taken two cycles or more after entry) has reached the PSC side
      if (st != ST_FREEZE) begin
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
      end else case (st)
        ST_RESET: begin
                    band <= 4'd8; pi_load <= 1'b1; pi_load_val <= 8'd128; g_init <= 1'b1;
                    ld_clear <= 1'b1; woke <= 1'b0;
                    if (!restart) begin bs_start <= 1'b1; st <= ST_SEARCH; end
                  end
        ST_SEARCH: begin
                    if (bs_code_set) begin band <= bs_band; pi_load <= 1'b1; pi_load_val <= bs_fine; end
                    if (bs_done) begin
                      band <= bs_band; pi_load <= 1'b1; pi_load_val <= bs_fine;
                      g_init <= 1'b1; cnt <= '0; woke <= 1'b0;
                      rs_req <= ~rs_req; st <= ST_RESYNC;
                    end
                  end
        ST_CAPTURE: if (run_f) begin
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
                  if (run_f && ld_lost) begin
                    cnt <= '0; woke <= 1'b0; g_init <= 1'b1; st <= ST_CAPTURE;
                  end else if (run_f && !xfer_busy && !xfer_start && !xs_wait) begin
                    // until lock and the end of the gain's descent: the mean into I
                    // every 16 cycles; then one last window of 128 cycles, whose
                    // finer mean leaves the sign nearly unbiased at g_min
                    if (!ld_lock || !g_low) begin
                      xfer_start <= 1'b1; xlong <= 1'b0;
                    end else if (!fin_done) begin
                      xfer_start <= 1'b1; xlong <= 1'b1; fin_done <= 1'b1;
                    end
                  end
                  if (run_f && !g_low) fin_done <= 1'b0;
                  end
        ST_FREEZE: if (!stby_req) begin
                    if (restart)  st <= ST_RESET;
                    else if (cv) begin          // the wake PROP word is in the DCR (ack waited)
                      cnt <= '0; rl <= '0; woke <= 1'b1; pwait <= 1'b0; st <= ST_PULLIN;
                    end
                    else begin
                      band <= 4'd8; pi_load <= 1'b1; pi_load_val <= 8'd128;
                      bs_start <= 1'b1; st <= ST_SEARCH;
                    end
                  end
        ST_RESYNC: if (rs_ack == rs_req) begin   // the divider restarted on a REF edge
                    cnt <= '0; rl <= '0; pwait <= 1'b1; st <= ST_PULLIN;
                  end
        ST_PULLIN: if (run_f && pwait) begin
                    cnt <= '0; rl <= '0;          // after the resync: PROP not in the DCR yet
                    if (!xs_wait) pwait <= 1'b0;
                  end else if (run_f) begin
                    // captured at the first sign change after 8 cycles (a
                    // phase offset of up to one CK is gone in <= 4 cycles at
                    // g = 1; a drift shows as a run, which the ramp follows);
                    // what is left goes to the transfer windows (the first
                    // waits for the ramp's last move to reach the DCR)
                    cnt <= cnt + 1'b1;
                    if ((cnt >= 7'd7 && e != e_d) || cnt == 7'd63) begin
                      nx <= '0; gsh <= '0; g_load <= 1'b1; g_ls <= '0; st <= ST_XFER;
                    end
                  end
        default:  st <= ST_RESET;
      endcase

      // fine rail: one band move, I re-centred by the measured band step
      if (run_f && (st == ST_CAPTURE || st == ST_XFER || st == ST_TRACK) && !stby_req && !restart) begin
        if (holdoff == '0 && i_int >= RAIL_HI) begin
          if (band != 4'd15) begin
            band <= band + 1'b1; pi_adj <= 1'b1; pi_adj_val <= -$signed({2'b0, bs_bstep});
            if (st == ST_XFER) begin          // acquisition: the schedule again from g = 1
              g_load <= 1'b1; g_ls <= '0; gsh <= '0; nx <= '0;
            end
          end else if (!rail_done) ev_rail <= ~ev_rail;
          rail_done <= (band == 4'd15);
          holdoff <= 7'd64;
        end else if (holdoff == '0 && i_int <= RAIL_LO) begin
          if (band != 4'd0) begin
            band <= band - 1'b1; pi_adj <= 1'b1; pi_adj_val <= $signed({2'b0, bs_bstep});
            if (st == ST_XFER) begin          // acquisition: the schedule again from g = 1
              g_load <= 1'b1; g_ls <= '0; gsh <= '0; nx <= '0;
            end
          end else if (!rail_done) ev_rail <= ~ev_rail;
          rail_done <= (band == 4'd0);
          holdoff <= 7'd64;
        end else if (holdoff == '0) rail_done <= 1'b0;
      end
    end
endmodule
