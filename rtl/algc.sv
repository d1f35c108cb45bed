`timescale 1ns/1ps
// algc: adaptive loop gain controller, on FCLK. Two cascaded leaky
// integrators (reference paper, III.B-C, eq. 1), the first fed by the
// bang-bang sign e = +-1:
//   y1 <- y1 + gamma1 (e - y1)                 the sign's running mean
//   y2 <- y2 + gamma2 (x2 - y2), y2 >= g_min   the gain, g = y2, Q1.15 (1.0 = 0x8000)
// with the second stage's input a dead zone on |y1|:
//   |y1| <  1/4                    x2 = 0      falls at gamma2 a cycle to g_min
//                                              (alternating signs, the dither's
//                                              pairs, a small bias, noise)
//   1/4 <= |y1| < 1/2, or a run    x2 = y2     holds (a residual the transfer
//     just broken                              will take)
//   |y1| >= 1/2 and e = last e     x2 = 4 y2   rises x(1 + 3 gamma2) a cycle, to 1
//                                              (the sign held ~11 cycles)
// Where this leaves the paper: its second stage takes e.|y1| (III.B). A mean
// sign m (the bias that holds a small residual frequency through the
// proportional path) gives e.|y1| a mean of m.|m|, and random-looking signs
// (the first-order dither, noise) about gamma1/2, so y2 settled near 2^-5 and
// held the loop bandwidth at ~15 MHz. With the dead zone g reaches g_min (R9);
// the geometric rise, only while the run goes on, keeps a slew's surge small.
// Loads (the sequencer's): init 1, wake 2^-gw, schedule 2^-ls, each with y1 = 0.
// y kept in Q2.20 so that a leak of 2^-15 still moves it.
module algc (
  input  logic        clk,            // FCLK
  input  logic        rst_n,
  input  logic        en,             // update this cycle (else hold)
  input  logic        no_fall,        // y2 may rise but not fall (the sequencer: a
                                      // transfer at this gain has not yet held)
  input  logic        e,              // 1: +1 (speed up), 0: -1
  input  logic        init,           // y1 = 0, y2 = 1 (full gain, no history)
  input  logic        load_wake,      // y1 = 0, y2 = 2^-gw_sh (wake gain)
  input  logic        load_s,         // y1 = 0, y2 = 2^-ls_sh (the acquisition schedule)
  input  logic [3:0]  ls_sh,
  input  logic [3:0]  g1_sh, g2_sh, gmin_sh, gw_sh,
  output logic [15:0] g,              // gain word, Q1.15
  output logic [15:0] ymag,           // y2, Q1.15, for lock_detect
  output logic        run_s,          // |y1| >= 1/2: the sign is being held
  output logic        bias_s          // |y1| >= 1/4: the gain holds (a bias to transfer)
);
  localparam int FB = 20;
  localparam logic signed [23:0] ONE  = 24'sd1 <<< FB;
  localparam logic signed [23:0] HALF = 24'sd1 <<< (FB - 1);
  localparam logic signed [23:0] QUART = 24'sd1 <<< (FB - 2);
  logic signed [23:0] y1, y2, x1, x2, y1n, y2n, a1, gmin;
  logic               e_d;            // last sign: a run goes on while e == e_d

  always_comb begin
    x1  = e ? ONE : -ONE;
    y1n = y1 + ((x1 - y1) >>> g1_sh);
    a1  = y1n[23] ? -y1n : y1n;
    gmin = ONE >>> gmin_sh;
    if (a1 < QUART)                x2 = 24'sd0;           // balanced: fall
    else if (a1 < HALF || e != e_d) x2 = y2;              // biased: hold
    else                           x2 = (y2 >= (ONE >>> 2)) ? ONE : (y2 <<< 2);  // run: rise
    if (no_fall && x2 < y2) x2 = y2;
    y2n = y2 + ((x2 - y2) >>> g2_sh);
    if (y2n < gmin) y2n = gmin;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      y1 <= '0; y2 <= ONE; e_d <= 1'b0;
    end else if (init) begin
      y1 <= '0; y2 <= ONE;
    end else if (load_wake) begin
      y1 <= '0; y2 <= ONE >>> gw_sh;
    end else if (load_s) begin
      y1 <= '0; y2 <= ONE >>> ls_sh;
    end else if (en) begin
      y1 <= y1n; y2 <= y2n; e_d <= e;
    end

  always_comb begin
    run_s  = (y1[23] ? -y1 : y1) >= HALF;
    bias_s = (y1[23] ? -y1 : y1) >= QUART;
    ymag  = (y2 >= ONE) ? 16'h8000 : y2[FB:FB-15];
    g     = ymag;
  end
endmodule
