`timescale 1ns/1ps
// seq: start-up sequencer on FCLK. Owns the band register and drives the
// search, the filter, the ALGC and the lock detector through their modes.
//   RESET   held in restart (register bit or a write of N): reset code
//           (band 8, F 128, g 1); leaves to SEARCH when restart falls.
//   SEARCH  band_search sets band and fine; no proportional word (its
//           bang-bang steps would bias the counts); ends with the preset.
//   CAPTURE g = 1 (ALGC reset), proportional and integral on; waits for the
//           first sign change (the phase is captured) or 64 cycles.
//   XFER    transfer windows (R1): the mean proportional correction over
//           32 cycles into I, again while it is over one LSB (at most 8).
//           After a wake: windows of 8 cycles, at most 16 (second review,
//           case 1: a ring that drifted in standby relocks fast); in TRACK
//           the windows are 32 cycles again.
//   TRACK   lock detection on; until lock, transfer windows go on (the mean
//           left after XFER is under one LSB but still biases the signs and
//           holds the ALGC above the lock threshold); a fine code at a rail moves one band and
//           re-centres I by the measured band step; saturates at bands 0 and
//           15 with the rail event, never wraps (R6). Loss of lock: CAPTURE.
//   FREEZE  standby: I, the ALGC and the state held, lock dropped, ack high.
//           Leaves when the request falls (FCLK runs again): to PULLIN with
//           codes valid, else to SEARCH (second review, case 3).
//   PULLIN  the wake gain loaded into the ALGC, I held 16 cycles, then
//           CAPTURE (a transfer while the phase still slews would ring).
// Open loop (register): in CAPTURE to PULLIN, I, ALGC, the lock detector and
// the state are held (the monitor's frequency test runs this way).
module seq #(
  parameter logic [7:0] RAIL_LO = 8'd8,
  parameter logic [7:0] RAIL_HI = 8'd247
) (
  input  logic        clk,            // FCLK
  input  logic        rst_n,
  input  logic        stby_req,       // synchronised levels from REF
  input  logic        restart,
  input  logic        open_loop,
  input  logic        cv,             // codes valid
  input  logic        e,              // sign
  input  logic        g_low,          // ALGC gain within 2 g_min: descent over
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
  input  logic        xfer_busy, xfer_done, xfer_big,
  input  logic [7:0]  i_int,
  // algc
  output logic        g_en, g_init, g_wake,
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
                            ST_FREEZE, ST_PULLIN} st_t;
  st_t st;
  logic [6:0] cnt;
  logic [4:0] nx;
  logic       woke, e_d, rail_done;
  logic [6:0] holdoff;
  logic [2:0] hbc;
  logic [2:0] rl;                     // PULLIN: length of the current run of signs
  logic [2:0] qc;                     // PULLIN: cycles since the last run of 4
  logic       xlong, fin_done;        // TRACK: the last, long transfer window
  localparam logic [2:0] QUIET = 3'd6;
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
    p_en    = (st != ST_RESET) && (st != ST_SEARCH);
    int_en  = run_f && (st != ST_PULLIN);
    pi_hold = !run_f;
    g_en    = run_f && (st != ST_CAPTURE) && (st != ST_PULLIN);   // full gain until captured
    ld_en   = run_f && (st == ST_TRACK);
    // pull-in after a wake: once the sign has held for 4 cycles the ring drifted
    // in standby (a phase offset of up to one CK is gone in <= 4 cycles at g = 1):
    // I follows the proportional correction at 1/16 of it a cycle (the I path
    // has ~5 cycles of latency through the word crossing: faster overshoots)
    ramp    = run_f && (st == ST_PULLIN) && (rl >= 3'd3);
    xfer_k  = xlong ? 3'd7 : ((woke && st == ST_XFER) ? 3'd3 : 3'd4);   // 16 cycles (8 after a wake): the gain falls
                                           // e^-1 (e^-1/2) a window, the transfer keeps up
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) hbc <= '0;
    else        hbc <= hbc + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= ST_RESET; cnt <= '0; nx <= '0; rl <= '0; qc <= '0; xlong <= 1'b0; fin_done <= 1'b0; wcnt <= '0; wtaken <= 1'b0; wdone <= 1'b0;
      woke <= 1'b0; e_d <= 1'b0; band <= 4'd8;
      bs_start <= 1'b0; bs_abort <= 1'b0; pi_load <= 1'b0; pi_load_val <= 8'd128;
      pi_adj <= 1'b0; pi_adj_val <= '0; xfer_start <= 1'b0; g_init <= 1'b0; g_wake <= 1'b0;
      ld_clear <= 1'b1; holdoff <= '0; ev_rail <= 1'b0; ev_search <= 1'b0; rail_done <= 1'b0;
    end else begin
      bs_start <= 1'b0; bs_abort <= 1'b0; pi_load <= 1'b0; pi_adj <= 1'b0;
      xfer_start <= 1'b0; g_init <= 1'b0; g_wake <= 1'b0; ld_clear <= 1'b0;
      if (run_f) e_d <= e;
      if (st != ST_TRACK) begin xlong <= 1'b0; fin_done <= 1'b0; end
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
                      g_init <= 1'b1; cnt <= '0; woke <= 1'b0; st <= ST_CAPTURE;
                    end
                  end
        ST_CAPTURE: if (run_f) begin
                    cnt <= cnt + 1'b1;
                    if ((cnt != '0 && e != e_d) || cnt == 7'd63) begin
                      xfer_start <= 1'b1; nx <= '0; st <= ST_XFER;
                    end
                  end
        ST_XFER:  if (run_f && xfer_done) begin
                    if (xfer_big && nx < (woke ? 5'd15 : 5'd7)) begin
                      xfer_start <= 1'b1; nx <= nx + 1'b1;
                    end else begin
                      ld_clear <= 1'b1; st <= ST_TRACK;
                    end
                  end else if (run_f && !xfer_busy && !xfer_start) begin
                    xfer_start <= 1'b1;          // a window lost to a band move: run it again
                  end
        ST_TRACK: begin
                  if (run_f && ld_lost) begin
                    cnt <= '0; woke <= 1'b0; st <= ST_CAPTURE;
                  end else if (run_f && !xfer_busy && !xfer_start) begin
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
                    else if (cv) begin cnt <= '0; rl <= '0; qc <= '0; woke <= 1'b1; st <= ST_PULLIN; end
                    else begin
                      band <= 4'd8; pi_load <= 1'b1; pi_load_val <= 8'd128;
                      bs_start <= 1'b1; st <= ST_SEARCH;
                    end
                  end
        ST_PULLIN: if (run_f) begin
                    // captured: QUIET cycles in a row with no run of 4 signs
                    // (a phase offset alone is gone in <= 4 cycles at g = 1;
                    // a longer run is drift, which the ramp follows)
                    cnt <= cnt + 1'b1;
                    if (cnt != '0 && e == e_d) begin
                      if (rl != 3'd7) rl <= rl + 1'b1;
                    end else rl <= '0;
                    if (rl >= 3'd3) qc <= '0;
                    else if (cnt != '0) qc <= qc + 1'b1;
                    if (qc == QUIET - 1 || cnt == 7'd127) begin
                      xfer_start <= 1'b1; nx <= '0; st <= ST_XFER;
                    end
                  end
        default:  st <= ST_RESET;
      endcase

      // fine rail: one band move, I re-centred by the measured band step
      if (run_f && (st == ST_CAPTURE || st == ST_XFER || st == ST_TRACK) && !stby_req && !restart) begin
        if (holdoff == '0 && i_int >= RAIL_HI) begin
          if (band != 4'd15) begin
            band <= band + 1'b1; pi_adj <= 1'b1; pi_adj_val <= -$signed({2'b0, bs_bstep});
          end else if (!rail_done) ev_rail <= ~ev_rail;
          rail_done <= (band == 4'd15);
          holdoff <= 7'd64;
        end else if (holdoff == '0 && i_int <= RAIL_LO) begin
          if (band != 4'd0) begin
            band <= band - 1'b1; pi_adj <= 1'b1; pi_adj_val <= $signed({2'b0, bs_bstep});
          end else if (!rail_done) ev_rail <= ~ev_rail;
          rail_done <= (band == 4'd0);
          holdoff <= 7'd64;
        end else if (holdoff == '0) rail_done <= 1'b0;
      end
    end
endmodule
