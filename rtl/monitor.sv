`timescale 1ns/1ps
// monitor: health of the locked loop, in REF (design review, F10 and R12).
// Armed one full window after lock: at the first window boundary at least 256
//   cycles after lock rose; a window or block is compared only if it started
//   armed. Disarmed by standby, restart, a write of N and a stale clock; a
//   loss of lock does not disarm it (the reacquisition's excursion is seen).
// Frequency: the 256-REF-cycle PSC count against 32N, compared every 128
//   cycles (the sum of the last two 128-cycle half counts: a sliding window
//   cuts the worst latency from ~2 windows to ~1.5); flag at
//   |count - 32N| >= f_th (2: a locked count is 32N +- 1, 1 % is 3.2N/10 >= 3).
// Phase: |RUP - RDN| over a 256-FCLK-cycle block (counted in lock_detect)
//   >= p_th, for a block that began armed: the up/down imbalance of a loop
//   that slips one way.
// Gain: the peak gain word over such a block above the loss-of-lock gain
//   threshold 2^-ul_sh (lock_detect reports the peak against it, in FCLK, so
//   no surge between two status snapshots is missed).
// Lock lost and stale clock are raised by lock_detect and by wake's watchdog
//   (secal_logic); this block reports a monitor window whose PSC count did
//   not come back within TO cycles (`cnt_stale`, to the watchdog).
module monitor #(
  parameter int WB    = 11,
  parameter int TO    = 32
) (
  input  logic          clk,            // REF
  input  logic          rst_n,
  input  logic          running,
  input  logic          lock_s,         // seq's lock, synchronised
  input  logic          disarm,         // standby request, restart, write of N, stale clock
  input  logic [4:0]    n,
  input  logic          b_edge,         // monitor window boundary
  input  logic          cnt_valid,
  input  logic [WB-1:0] cnt,
  input  logic [3:0]    f_th,
  input  logic [9:0]    p_th,
  input  logic          blk_tgl,        // new RUP/RDN block (status snapshot)
  input  logic signed [9:0] imbalance,
  input  logic          gain_hi,        // the block's peak gain above 2^-ul_sh
  output logic          flag_freq,      // pulses
  output logic          flag_phase,
  output logic          flag_gain,
  output logic          cnt_stale,      // pulse: a window's count did not come back
  output logic          armed,
  output logic [WB-1:0] last_cnt
);
  logic lock_d, arm_wait, started_run, cmp_pend, await_cnt, half_ok;
  logic [1:0] sa;                        // armed at the last two boundaries
  logic [WB-1:0] half, sum;              // last half-window count, the 256-cycle sum
  logic [8:0] since_lock;
  logic [5:0] to_cnt;
  logic blk_d, blk_armed;
  logic signed [WB+1:0] dev;
  logic [WB:0] adev;

  always_comb begin
    sum  = half + cnt;                   // the 256-cycle count: last half + this half
    dev  = $signed({2'b00, sum}) - $signed({{(WB-8){1'b0}}, n, 5'd0});
    adev = dev[WB+1] ? (WB+1)'(-dev) : (WB+1)'(dev);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock_d <= 1'b0; arm_wait <= 1'b0; armed <= 1'b0; since_lock <= '0;
      sa <= '0; half <= '0; half_ok <= 1'b0; started_run <= 1'b0; cmp_pend <= 1'b0; await_cnt <= 1'b0;
      to_cnt <= '0; blk_d <= 1'b0; blk_armed <= 1'b0; cnt_stale <= 1'b0;
      flag_freq <= 1'b0; flag_phase <= 1'b0; flag_gain <= 1'b0; last_cnt <= '0;
    end else begin
      flag_freq <= 1'b0; flag_phase <= 1'b0; flag_gain <= 1'b0; cnt_stale <= 1'b0;
      lock_d <= lock_s;
      blk_d  <= blk_tgl;

      // arming
      if (disarm || !running) begin
        armed <= 1'b0; arm_wait <= 1'b0;
      end else if (lock_s && !lock_d && !armed) begin
        arm_wait <= 1'b1; since_lock <= '0;
      end else if (arm_wait) begin
        if (!since_lock[8]) since_lock <= since_lock + 1'b1;
        if (since_lock[8] && b_edge) begin armed <= 1'b1; arm_wait <= 1'b0; end
      end

      // windows: every 128 cycles, the 256-cycle window made of the two last
      // halves is compared if it started armed (two boundaries ago) and both
      // halves were counted while running
      if (b_edge) begin
        cmp_pend      <= sa[1] && armed && !disarm;
        await_cnt     <= started_run && running;
        sa            <= {sa[0], armed || (arm_wait && since_lock[8])};
        started_run   <= running;
        to_cnt        <= '0;
      end else begin
        if (await_cnt) to_cnt <= to_cnt + 1'b1;
        if (cnt_valid) begin
          half     <= cnt;
          half_ok  <= await_cnt;
          if (await_cnt && half_ok) last_cnt <= sum;
          await_cnt <= 1'b0;
          if (cmp_pend && await_cnt && half_ok && adev >= (WB+1)'(f_th)) flag_freq <= 1'b1;
          cmp_pend <= 1'b0;
        end else if (await_cnt && to_cnt >= 6'(TO)) begin
          cnt_stale <= 1'b1; await_cnt <= 1'b0; cmp_pend <= 1'b0; half_ok <= 1'b0;
        end
      end
      if (disarm) begin cmp_pend <= 1'b0; sa <= '0; end
      if (!running) begin started_run <= 1'b0; await_cnt <= 1'b0; half_ok <= 1'b0; end

      // phase and gain: a RUP/RDN block is compared only if it began armed
      // (as the frequency windows: the block that holds the descent after
      // lock is not the monitor's)
      if (blk_tgl != blk_d) begin
        blk_armed <= armed;
        if (armed && blk_armed) begin
          if ((imbalance < 0 ? 11'(-imbalance) : 11'(imbalance)) >= $signed({1'b0, p_th})) flag_phase <= 1'b1;
          if (gain_hi) flag_gain <= 1'b1;
        end
      end
      if (disarm || !running) blk_armed <= 1'b0;
    end
endmodule
