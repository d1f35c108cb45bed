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
// Codes valid (second review, case 3): set at lock, cleared by reset, restart,
// a write of N and a standby acknowledge time-out; seq reads it on wake and
// runs the band search instead of the pull-in when it is clear.
module wake #(
  parameter int T_VR  = 3,             // REF cycles from DCR_EN to RUN
  parameter int T_ACK = 64             // REF cycles to wait for seq's acknowledge
) (
  input  logic clk,                    // REF
  input  logic rst_n,
  input  logic stby_in,                // pin or control bit
  input  logic seq_ack,                // from seq, synchronised
  input  logic lock_s,                 // seq's lock, synchronised
  input  logic cv_clear,               // restart or write of N
  input  logic rs_req,                 // toggle from seq (synchronised): restart the
                                       // divider on a REF edge (end of the search)
  output logic rs_ack,                 // toggles when it is done
  output logic dcr_en, run, psc_rstb, pfd_rstb, sync,
  output logic stby_req,               // to seq
  output logic running,                // all enables up, loop may be locked
  output logic codes_valid,
  output logic ack_timeout,            // pulse: seq never acknowledged
  output logic [2:0] wstate
);
  typedef enum logic [2:0] {W_OFF, W_VR, W_RUN, W_PSC, W_ON, W_ACK, W_DOWN, W_STBY} w_st_t;
  w_st_t st;
  logic [6:0] cnt;
  logic       lock_d;
  assign wstate = st;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= W_OFF; cnt <= '0;
      dcr_en <= 1'b0; run <= 1'b0; psc_rstb <= 1'b0; pfd_rstb <= 1'b0; sync <= 1'b0;
      stby_req <= 1'b0; running <= 1'b0; ack_timeout <= 1'b0; rs_ack <= 1'b0;
    end else begin
      ack_timeout <= 1'b0;
      case (st)
        W_OFF:  if (!stby_in) begin dcr_en <= 1'b1; cnt <= '0; st <= W_VR; end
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
                  sync <= 1'b0; pfd_rstb <= 1'b0; cnt <= '0; st <= W_DOWN;
                end else cnt <= cnt + 1'b1;
        W_DOWN: begin                        // one step a REF cycle
                  cnt <= cnt + 1'b1;
                  if (cnt == 7'd0) psc_rstb <= 1'b0;
                  if (cnt == 7'd1) run      <= 1'b0;
                  if (cnt == 7'd2) begin dcr_en <= 1'b0; st <= W_STBY; end
                end
        W_STBY: if (!stby_in) begin dcr_en <= 1'b1; cnt <= '0; st <= W_VR; end
        default: st <= W_OFF;
      endcase
    end

  // codes valid
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      codes_valid <= 1'b0; lock_d <= 1'b0;
    end else begin
      lock_d <= lock_s;
      if (cv_clear || ack_timeout)          codes_valid <= 1'b0;
      else if (lock_s && !lock_d && running) codes_valid <= 1'b1;
    end
endmodule
