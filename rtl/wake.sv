`timescale 1ns/1ps
// wake: owner of the cold-start and standby order (R8), in REF (always running).
// Cold start and wake: DCR_EN, then T_VR cycles (VR settles, tau <= 2 ns),
//   RUN (the ring launches one edge), prescaler RSTB, then SYNC and PFD RSTB
//   together on one REF edge, so the first comparison starts near zero phase.
// Resync (end of the band search): SYNC and PFD RSTB low for one REF cycle
//   and up on the next REF edge, so that capture starts within one CK of
//   zero phase instead of anywhere in the reference period.
// Standby: request -> seq freezes I and the ALGC, drops lock, acknowledges
//   (or T_ACK cycles pass: `ack_timeout`, codes no longer trusted) -> SYNC and
//   PFD RSTB low -> prescaler RSTB low -> RUN low -> DCR_EN low.
// `stby_req` to seq stays high until SYNC rises again, so seq is still frozen
// when FCLK restarts and sees the release on its own clock.
// Codes valid (second review, case 3; design review, F20): set by a lock (one
// that is not the stopped clock's stale one) or a host code preset written in
// restart; cleared by reset, restart, a write of N, an acknowledge time-out
// and a stale event. seq reads it on wake and runs the band search instead of
// the pull-in when it is clear.
// Stopped-clock watchdog (design review, F8 and F20), here in REF and apart
// from the monitor's arming: armed by this machine's state, from T_FIRST REF
// cycles after SYNC rose in W_ON (the first FCLK comes N CK cycles after SYNC,
// the first heartbeat toggle 4 FCLK cycles later: 2 REF cycles at the slowest
// band) until standby or restart begins. Armed, an FCLK heartbeat (a toggle
// every 4 FCLK cycles) not seen for HB_TO cycles, or a monitor count window
// that returns no PSC count, is a stale event: the flag, codes no longer
// valid, the `lock` pin forced low and latched (`stale`), and a forced
// reacquisition: `reacq` holds seq in restart (a search follows). The pin
// stays low until a fresh lock after that reacquisition. When seq does not
// report restart within T_ACK cycles (FCLK stopped), the acknowledge time-out
// takes the sequencer through reset: the FCLK and PSC domains held in reset
// (`dom_rst`, asynchronous) through a stop and restart of the ring in the
// standby order (SYNC, prescaler, RUN, DCR_EN down, then the wake order). The
// standby acknowledge time-out does the same, so a sequencer that missed the
// standby (FCLK stopped) cannot come back in tracking with its old lock.
module wake #(
  parameter int T_VR  = 3,             // REF cycles from DCR_EN to RUN
  parameter int T_ACK = 64,            // REF cycles to wait for seq's acknowledge
  parameter int T_FIRST = 4,           // REF cycles from SYNC rising to the watchdog's arming
  parameter int T_REARM = 48,          // the same after a forced reacquisition was taken
  parameter int HB_TO = 16             // REF cycles without a heartbeat toggle: stale (a toggle
                                       // every 4 FCLK cycles: <= 8 REF cycles at the slowest band)
) (
  input  logic clk,                    // REF
  input  logic rst_n,
  input  logic stby_in,                // pin or control bit
  input  logic seq_ack,                // from seq, synchronised
  input  logic lock_s,                 // seq's lock, synchronised
  input  logic cv_clear,               // write of N
  input  logic hold,                   // restart level (host or a write of N): watchdog off
  input  logic cv_set,                 // pulse: host code preset written in restart
  input  logic hb_s,                   // FCLK heartbeat, synchronised
  input  logic cnt_stale,              // pulse: a monitor window returned no PSC count
  input  logic seq_in_restart,         // synchronised
  input  logic rs_req,                 // toggle from seq (synchronised): restart the
                                       // divider on a REF edge (end of the search)
  output logic rs_ack,                 // toggles when it is done
  output logic dcr_en, run, psc_rstb, pfd_rstb, sync,
  output logic stby_req,               // to seq
  output logic running,                // all enables up, loop may be locked
  output logic codes_valid,
  output logic ack_timeout,            // pulse: seq never acknowledged (standby or reacquisition)
  output logic stale,                  // latched: lock pin low until a fresh lock
  output logic stale_ev,               // pulse: stale clock (flag)
  output logic reacq,                  // to seq with restart: forced reacquisition
  output logic dom_rst,                // FCLK and PSC domains held in reset
  output logic wd_armed,
  output logic [2:0] wstate
);
  typedef enum logic [2:0] {W_OFF, W_VR, W_RUN, W_PSC, W_ON, W_ACK, W_DOWN, W_STBY} w_st_t;
  w_st_t st;
  logic [6:0] cnt;
  logic       lock_d, hold_d;
  logic [5:0] wd_cnt, hb_age;
  logic       hb_d, fresh_ok, rq_pend, rearm;
  logic [6:0] rq_cnt;
  assign wstate = st;
  wire  wd_ev = wd_armed && !rq_pend && ((hb_age >= 6'(HB_TO - 1)) || cnt_stale);
  wire  rq_to = rq_pend && !seq_in_restart && rq_cnt >= 7'(T_ACK - 1);
  wire  rq_take = rq_pend && seq_in_restart;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= W_OFF; cnt <= '0;
      dcr_en <= 1'b0; run <= 1'b0; psc_rstb <= 1'b0; pfd_rstb <= 1'b0; sync <= 1'b0;
      stby_req <= 1'b0; running <= 1'b0; ack_timeout <= 1'b0; rs_ack <= 1'b0;
      dom_rst <= 1'b0;
    end else begin
      ack_timeout <= 1'b0;
      if (rq_to) begin
        // reacquisition not acknowledged: through reset, the ring stopped and
        // started again in the standby and wake orders
        ack_timeout <= 1'b1; dom_rst <= 1'b1; rs_ack <= 1'b0;
        running <= 1'b0; sync <= 1'b0; pfd_rstb <= 1'b0; cnt <= '0; st <= W_DOWN;
      end else case (st)
        W_OFF:  if (!stby_in) begin dcr_en <= 1'b1; cnt <= '0; dom_rst <= 1'b0; st <= W_VR; end
        W_VR:   if (cnt >= 7'(T_VR - 1)) begin run <= 1'b1; st <= W_RUN; end
                else cnt <= cnt + 1'b1;
        W_RUN:  begin psc_rstb <= 1'b1; st <= W_PSC; end
        W_PSC:  begin sync <= 1'b1; pfd_rstb <= 1'b1; stby_req <= 1'b0;
                      running <= 1'b1; st <= W_ON; end
        W_ON:   if (stby_in && sync) begin
                  running <= 1'b0; stby_req <= 1'b1; cnt <= '0; st <= W_ACK;
                  rs_ack <= rs_req;                 // a resync not begun is dropped
                end
                else if (rs_req != rs_ack) begin  // resync after the search: SYNC and
                  if (sync) begin                   // PFD RSTB low for one REF cycle, up
                    sync <= 1'b0; pfd_rstb <= 1'b0; // again on the next REF edge
                  end else begin
                    sync <= 1'b1; pfd_rstb <= 1'b1; rs_ack <= ~rs_ack;
                  end
                end
        W_ACK:  if (seq_ack || cnt >= 7'(T_ACK - 1)) begin
                  ack_timeout <= !seq_ack;
                  if (!seq_ack) begin dom_rst <= 1'b1; rs_ack <= 1'b0; end   // F20: through reset
                  sync <= 1'b0; pfd_rstb <= 1'b0; cnt <= '0; st <= W_DOWN;
                end else cnt <= cnt + 1'b1;
        W_DOWN: begin                        // one step a REF cycle
                  cnt <= cnt + 1'b1;
                  if (cnt == 7'd0) psc_rstb <= 1'b0;
                  if (cnt == 7'd1) run      <= 1'b0;
                  if (cnt == 7'd2) begin dcr_en <= 1'b0; st <= W_STBY; end
                end
        W_STBY: if (!stby_in) begin dcr_en <= 1'b1; cnt <= '0; dom_rst <= 1'b0; st <= W_VR; end
        default: st <= W_OFF;
      endcase
    end

  // stopped-clock watchdog and the stale latch
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wd_armed <= 1'b0; wd_cnt <= '0; hb_age <= '0; hb_d <= 1'b0;
      stale <= 1'b0; stale_ev <= 1'b0; reacq <= 1'b0; rq_pend <= 1'b0; rq_cnt <= '0; fresh_ok <= 1'b0;
      rearm <= 1'b0;
    end else begin
      stale_ev <= 1'b0;
      hb_d <= hb_s;
      // arming: wake's state, from the expected first FCLK plus margin until
      // standby or restart begins
      // A reacquisition that was taken arms it again from zero, and later: the
      // heartbeat's age from the stop and a monitor count lost in it (up to TO
      // cycles after the ring restarts) raised a second stale event, whose restart
      // cut the search just begun.
      if (st != W_ON || !sync || stby_in || hold || dom_rst || rq_take) begin
        wd_armed <= 1'b0; wd_cnt <= '0;
        if (rq_take) rearm <= 1'b1;
      end else if (wd_cnt != 6'(rearm ? T_REARM : T_FIRST)) wd_cnt <= wd_cnt + 1'b1;
      else begin wd_armed <= 1'b1; rearm <= 1'b0; end
      if (!wd_armed || hb_s != hb_d || wd_ev) hb_age <= '0;
      else if (hb_age != 6'h3f) hb_age <= hb_age + 1'b1;
      // a stale event: latch, flag, forced reacquisition
      if (wd_ev) begin
        stale <= 1'b1; stale_ev <= 1'b1; fresh_ok <= 1'b0;
        reacq <= 1'b1; rq_pend <= 1'b1; rq_cnt <= '0;
      end else if (rq_pend) begin
        if (seq_in_restart) begin                // seq took it: the search runs next
          reacq <= 1'b0; rq_pend <= 1'b0; fresh_ok <= 1'b1;
        end else if (rq_to || stby_in) begin     // through reset, or standby takes over
          reacq <= 1'b0; rq_pend <= 1'b0;
        end else rq_cnt <= rq_cnt + 1'b1;
      end
      if (ack_timeout) begin stale <= 1'b1; fresh_ok <= 1'b1; end   // through reset: any lock is fresh
      if (stale && fresh_ok && lock_s && !lock_d && running) stale <= 1'b0;
    end

  // codes valid
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      codes_valid <= 1'b0; lock_d <= 1'b0; hold_d <= 1'b0;
    end else begin
      lock_d <= lock_s;
      hold_d <= hold;
      // restart clears it as it begins; a preset written while it is held sets it
      if (cv_clear || (hold && !hold_d) || ack_timeout || wd_ev) codes_valid <= 1'b0;
      else if (cv_set)                       codes_valid <= 1'b1;
      else if (lock_s && !lock_d && running && (!stale || fresh_ok)) codes_valid <= 1'b1;
    end
endmodule
