`timescale 1ns/1ps
// monitor: health of the running loop, in REF (first cut).
// Frequency: the 256-REF-cycle PSC count against 32N, compared every 128
//   cycles (the sum of the last two 128-cycle half counts: a sliding window
//   cuts the worst latency from ~2 windows to ~1.5); flag at
//   |count - 32N| >= f_th (2: a locked count is 32N +- 1, 1 % is 3.2N/10 >= 3).
//   Armed at the first window boundary at least 256 cycles after lock rose;
//   a window is compared only if it started armed. Disarmed by standby,
//   restart and a write of N (R12); a loss of lock does not disarm it.
// Stale count (second review, case 2): a window that started while running
//   and returns no count within TO cycles, or an FCLK heartbeat not seen for
//   HB_TO cycles while running, is a frequency error: flag, and force the lock
//   pin low until a fresh count and heartbeat come back.
// Phase: |RUP - RDN| over a 256-FCLK-cycle block (counted in lock_detect)
//   >= p_th, for a block that began armed. Gain: the gain word above 2^-g_sh
//   at the end of such a block.
module monitor #(
  parameter int WB    = 11,
  parameter int TO    = 32,
  parameter int HB_TO = 32
) (
  input  logic          clk,            // REF
  input  logic          rst_n,
  input  logic          running,
  input  logic          lock_s,         // seq's lock, synchronised
  input  logic          disarm,         // standby request, restart, write of N
  input  logic [4:0]    n,
  input  logic          b_edge,         // monitor window boundary
  input  logic          cnt_valid,
  input  logic [WB-1:0] cnt,
  input  logic          hb_s,           // FCLK heartbeat, synchronised
  input  logic [3:0]    f_th,
  input  logic [9:0]    p_th,
  input  logic [3:0]    g_sh,
  input  logic          blk_tgl,        // new RUP/RDN block (status snapshot)
  input  logic signed [9:0] imbalance,
  input  logic [15:0]   gain,           // Q1.15
  output logic          flag_freq,      // pulses
  output logic          flag_phase,
  output logic          flag_gain,
  output logic          force_low,
  output logic          armed,
  output logic [WB-1:0] last_cnt
);
  logic lock_d, arm_wait, started_run, cmp_pend, await_cnt, half_ok;
  logic [1:0] sa;                        // armed at the last two boundaries
  logic [WB-1:0] half, sum;              // last half-window count, the 256-cycle sum
  logic [8:0] since_lock;
  logic [5:0] to_cnt, hb_age;
  logic hb_d, blk_d, stale, blk_armed;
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
      to_cnt <= '0; hb_age <= '0; hb_d <= 1'b0; blk_d <= 1'b0; stale <= 1'b0; blk_armed <= 1'b0;
      flag_freq <= 1'b0; flag_phase <= 1'b0; flag_gain <= 1'b0; last_cnt <= '0;
    end else begin
      flag_freq <= 1'b0; flag_phase <= 1'b0; flag_gain <= 1'b0;
      lock_d <= lock_s;
      hb_d   <= hb_s;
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
          if (await_cnt) stale <= 1'b0;
          await_cnt <= 1'b0;
          if (cmp_pend && await_cnt && half_ok && adev >= (WB+1)'(f_th)) flag_freq <= 1'b1;
          cmp_pend <= 1'b0;
        end else if (await_cnt && to_cnt >= 6'(TO)) begin
          stale <= 1'b1; flag_freq <= 1'b1; await_cnt <= 1'b0; cmp_pend <= 1'b0; half_ok <= 1'b0;
        end
      end
      if (disarm) begin cmp_pend <= 1'b0; sa <= '0; end
      if (!running) begin started_run <= 1'b0; await_cnt <= 1'b0; stale <= 1'b0; half_ok <= 1'b0; end

      // FCLK heartbeat
      if (!running || hb_s != hb_d) hb_age <= '0;
      else if (hb_age != 6'h3f) hb_age <= hb_age + 1'b1;
      if (running && hb_age == 6'(HB_TO - 1)) flag_freq <= 1'b1;

      // phase and gain: a RUP/RDN block is compared only if it began armed
      // (as the frequency windows: the block that holds the descent after
      // lock is not the monitor's)
      if (blk_tgl != blk_d) begin
        blk_armed <= armed;
        if (armed && blk_armed) begin
          if ((imbalance < 0 ? 11'(-imbalance) : 11'(imbalance)) >= $signed({1'b0, p_th})) flag_phase <= 1'b1;
          if (gain > (16'h8000 >> g_sh)) flag_gain <= 1'b1;
        end
      end
      if (disarm || !running) blk_armed <= 1'b0;
    end

  assign force_low = stale || (running && hb_age >= 6'(HB_TO - 1));
endmodule
