`timescale 1ns/1ps
// lock_detect: lock and loss of lock, on FCLK.
// Lock: a block of lk_cnt cycles, each with the gain y2 <= 2^-lk_sh and no
//   ALGC run (|y1| < 1/2), in which at least lk_cnt/2 - lk_cnt/8 (6 of 16)
//   cycles change sign. A limit cycle alternates; a noise-dominated loop's
//   signs look random (half change) and its phase is held, so it locks too;
//   a slewing loop comes in runs and does not. At y2 <= 2^-4 the step is
//   ~34 ps at every N.
// Loss (design review, F7 and F16), while locked: a run of equal signs of
//     run_len(N, g0) cycles, g0 the gain latched at the run's first sign (the
//     ALGC raises g during any run, so a rule on the gain seen later would
//     disarm itself). run_len(N) = lr16 + ((16 - N) lr_sl)/2
//     (register LOCK): a healthy loop needs more equal signs at small N to
//     work off a dither pulse near a fraction of 0 or 1 (the proportional
//     step in time is N g alpha U K_T), and the length sits above the longest
//     healthy run the model shows at each N (docs/logic.md). A run that began
//     at a higher gain needs fewer cycles (the ALGC's rise starts higher up):
//     with g0 in [2^-5, 2^-4) the length is 3/4 of run_len, from 2^-4 1/2 (the
//     model's longest healthy runs, measured tt table and synthetic ones with
//     ring noise: 41 below 2^-6, 21 in [2^-6, 2^-5), 26 in [2^-5, 2^-4), 3
//     above). The octaves are absolute: they follow the step, not g_min.
//   Or y2 > 2^-ul_sh (2^-2) for 8 cycles in a row: the proportional step alone
//     then swings the phase by g alpha U K_f of a reference period, so a loop
//     held there is not locked whatever its signs (after a 1 % step on the
//     measured table the loop held g ~ 0.85 in a wide limit cycle of
//     alternating signs, 2.6 ns, with no long run; after a cold lock at N = 10
//     g ~ 0.3 swung the phase to 137 ps). The swing at a given g follows the
//     ring's fine gain K_f, which varies 7:1 over the code (design review,
//     F17): at 2^-2 the rule also drops a healthy loop where K_f is small (g
//     0.31 for 14 cycles with the phase within 77 ps, 1 run in 137 with ring
//     noise); at 2^-1 it misses the 137 ps swings. Until U is normalised by
//     the measured fine gain, 2^-2 (the register LOCK[7:4]).
//   `lost` pulses once a loss; the sequencer's reacquisition follows it.
// Also counts RUP - RDN over blocks of 256 FCLK cycles for the monitor's
// phase flag (up/down imbalance), and whether the gain word rose above the
// loss threshold 2^-ul_sh at any cycle of the block (its peak; the monitor's
// gain flag, F10).
module lock_detect (
  input  logic        clk,            // FCLK
  input  logic        rst_n,
  input  logic        en,             // tracking (else hold)
  input  logic        clear,          // drop lock, restart the count
  input  logic        e,
  input  logic [15:0] ymag,           // Q1.15
  input  logic        run_s,          // ALGC: the sign is being held (|y1| >= 1/2)
  input  logic [3:0]  lk_sh, ul_sh,
  input  logic [4:0]  lk_cnt,
  input  logic [4:0]  n,              // divide ratio (10..16)
  input  logic [5:0]  lr16,           // loss run length at N = 16
  input  logic [2:0]  lr_sl,          // half-cycles more for each unit of 16 - N
  input  logic        rup, rdn,
  output logic        lock,
  output logic        lost,           // pulse
  output logic signed [9:0] imbalance,
  output logic        gain_hi,        // the last block's peak gain above 2^-ul_sh
  output logic        blk_tgl
);
  logic       e_d;
  logic [4:0] cnt, chg;
  logic [6:0] rl;                     // run of equal signs so far (locked), saturates
  logic [2:0] bad;                    // cycles in a row with y2 > 2^-ul_sh
  logic [1:0] g0_oct;                 // the gain at the run's first sign: < 2^-5, < 2^-4, >= 2^-4
  logic [1:0] oct_now;
  logic [6:0] len_n, run_len;
  always_comb begin
    len_n   = {1'b0, lr16} + 7'((({2'b0, 5'd16 - n}) * {4'd0, lr_sl}) >> 1);
    oct_now = (ymag >= 16'h0800) ? 2'd2 : (ymag >= 16'h0400) ? 2'd1 : 2'd0;
    case (g0_oct)
      2'd0:    run_len = len_n;
      2'd1:    run_len = len_n - (len_n >> 2);
      default: run_len = len_n >> 1;
    endcase
  end
  wire near = (ymag <= (16'h8000 >> lk_sh)) && !run_s;
  wire far  = ymag >  (16'h8000 >> ul_sh);
  wire flip = (e != e_d);

  // lock: a block of lk_cnt cycles, each with |y| <= 2^-lk_sh, in which at
  // least 3/4 of the cycles change sign (a limit cycle alternates; a loop
  // still slewing, or lost in noise, changes sign about half the time or less)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      e_d <= 1'b0; cnt <= '0; chg <= '0; lock <= 1'b0; lost <= 1'b0;
      rl <= '0; g0_oct <= '0; bad <= '0;
    end else begin
      lost <= 1'b0;
      if (clear) begin
        lock <= 1'b0; cnt <= '0; chg <= '0; rl <= '0; bad <= '0;
      end else if (en) begin
        e_d <= e;
        if (!lock) begin
          if (!near) begin
            cnt <= '0; chg <= '0;
          end else if (cnt >= lk_cnt - 1'b1) begin
            // block complete: this cycle included
            if ({1'b0, chg} + {5'd0, flip} >= {2'b0, lk_cnt[4:1]} - {3'b0, lk_cnt[4:3]}) begin
              lock <= 1'b1; rl <= 7'd1; g0_oct <= oct_now;   // this sign starts the first run
            end
            cnt <= '0; chg <= '0;
          end else begin
            cnt <= cnt + 1'b1;
            chg <= chg + {4'd0, flip};
          end
        end else begin
          cnt <= '0; chg <= '0;
          // run of equal signs, the gain latched at its first sign
          if (flip) begin
            rl <= 7'd1; g0_oct <= oct_now;
          end else if (rl != 7'h7f) rl <= rl + 1'b1;
          if (far) bad <= (bad == 3'd7) ? bad : bad + 1'b1;
          else bad <= '0;
          if ((!flip && rl + 1'b1 >= run_len) || (far && bad == 3'd7)) begin
            lock <= 1'b0; lost <= 1'b1; rl <= '0; bad <= '0;
          end
        end
      end
    end

  // up/down imbalance, blocks of 256 FCLK cycles (always counting)
  logic [7:0]        bcnt;
  logic signed [9:0] acc;
  logic              ghi;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bcnt <= '0; acc <= '0; imbalance <= '0; blk_tgl <= 1'b0; ghi <= 1'b0; gain_hi <= 1'b0;
    end else begin
      bcnt <= bcnt + 1'b1;
      ghi  <= ghi | far;
      if (bcnt == 8'hff) begin
        imbalance <= acc + $signed({9'd0, rup}) - $signed({9'd0, rdn});
        gain_hi <= ghi | far; ghi <= 1'b0;
        acc <= '0; blk_tgl <= ~blk_tgl;
      end else if (rup && !rdn && acc != 10'sd511) acc <= acc + 10'sd1;
      else if (rdn && !rup && acc != -10'sd511) acc <= acc - 10'sd1;
    end
endmodule
