`timescale 1ns/1ps
// pi_filter: proportional-integral filter, on FCLK, in fine LSBs.
//   U = 2^S.n LSB, n the fine-gain normalisation of the code (band_search's un:
//     n = (8 + m).2^E / 16 from the linearised fine curve), so that the step in
//     % of f is the same at every code; g.n is one shift and a 3-bit mantissa.
//   proportional: step g.alpha.U.e, carried by the PROP word
//     P = 2.g.alpha.U.16 (saturated at 4095) and BBUP in the DCR: the direct
//     path (R2); W carries -P/32 (dco_code), so +-P/32 LSB.
//   integral: I <- I + g.beta.U.e, in LSBs with a 20-bit fraction.
//   transfer (R1): from a sign change to the first sign change 2^k cycles
//     on, sum the proportional correction (e.P/32 LSB a cycle), take out the
//     phase moved in the window (e.P/2 at each crossing) and add the mean to
//     I; `xfer_small` that it was <= 1/4 (little was left to move: a band
//     move's compensation has settled); `xfer_fine` says the sign mean was <= 3/4 (the phase was held, the
//     mean is sound), `xfer_big` that it was over one LSB and two signs.
//   bias: on the concave fine curve the step's up and down halves differ
//   (about +4 and -7 % of f at g = 1), so a window reads the mean high by
//   ub LSB at g = 1 and uh at 2^-1 (band_search's tables for the code); that
//   is taken out. Below 2^-1 it is under a sixteenth of the step.
// alpha = 2^-a, beta = 2^-b keep their values throughout: the transfer, not a
// gear shift, removes the integral tail (tau = alpha/beta cycles).
module pi_filter (
  input  logic        clk,            // FCLK
  input  logic        rst_n,
  input  logic        e,              // 1: +1
  input  logic [15:0] g,              // gain word, Q1.15
  input  logic [3:0]  a_sh, s_sh,
  input  logic [4:0]  b_sh,
  input  logic [4:0]  un,             // U normalisation {E, m}: n = (8 + m).2^E / 16
  input  logic signed [6:0] ub,       // a g = 1 window's bias at this code (LSB)
  input  logic signed [4:0] uh,       // a 2^-1 window's
  input  logic        p_en,           // proportional path on (off in search)
  input  logic        int_en,         // integrate this cycle
  input  logic        hold,           // freeze I, P and the transfer
  input  logic        load,           // I <- load_val.0
  input  logic [7:0]  load_val,
  input  logic        adj,            // I <- I + adj_val/256 (a band move's compensation);
                                      // drops an open transfer window (its average restarts)
  input  logic signed [17:0] adj_val, // 10.8 codes
  input  logic        xfer_start,
  input  logic [2:0]  xfer_k,         // window 2^k cycles, taken at the start
  output logic        xfer_busy,
  output logic        xfer_done,      // pulse
  output logic        xfer_big,       // valid with xfer_done
  output logic        xfer_fine,      // valid with xfer_done: sign mean <= 3/4 (phase held)
  output logic        xfer_small,     // valid with xfer_done: sign mean <= 1/4 (little left to move)
  output logic [23:0] w,              // I as 8.16
  output logic [11:0] p,
  output logic [7:0]  i_int
);
  localparam int FB = 20;
  localparam logic signed [29:0] I_MAX = (30'sd256 <<< FB) - 30'sd1;
  logic signed [29:0] ii, step, ii_n, dxf, dxs, adj_x, acc_x, bias;
  logic [8:0]         rr;
  logic signed [39:0] dxm;
  logic signed [20:0] acc, acc_n, pe;      // sum of +-P over up to 1.5 x 2^7 cycles
  logic [7:0]         xcnt;
  logic signed [6:0]  shp, shi;
  logic [31:0]        pw;
  logic [19:0]        gm;                  // g.(8 + m)
  logic [22:0]        gn;                  // g.(8 + m).2^E = 16.g.n
  logic               e_d;                 // last cycle's sign
  logic [2:0]         kq;                  // this window's k
  logic               flip, xfer_run;      // a sign change this cycle; window open
  logic signed [20:0] pa, acc_c;           // e.P at the opening crossing; corrected sum
  logic [20:0]        acc_a;               // |acc_c|
  logic               g_one, g_half;       // g = 1, 2^-1

  // P = 16.g.n << (S - a - 14); integral step = 16.g.n << (S - b + 1)
  always_comb begin
    gm  = {1'b0, g, 3'b000} + (un[0] ? {4'd0, g} : 20'd0) + (un[1] ? {3'd0, g, 1'b0} : 20'd0) +
          (un[2] ? {2'd0, g, 2'b00} : 20'd0);
    gn  = {3'd0, gm} << un[4:3];
    shp = $signed({3'b0, s_sh}) - $signed({3'b0, a_sh}) - 7'sd14;
    pw  = (shp >= 0) ? ({9'd0, gn} << shp[3:0]) : ({9'd0, gn} >> (-shp));
    p   = !p_en ? 12'd0 : ((pw > 32'd4095) ? 12'd4095 : pw[11:0]);
    shi = $signed({3'b0, s_sh}) - $signed({2'b0, b_sh}) + 7'sd1;
    if (shi >= 0) step = 30'($signed({7'd0, gn}) <<< (shi > 7'sd6 ? 3'd6 : shi[2:0]));
    else          step = 30'($signed({7'd0, gn}) >>> (-shi));
    if (!e) step = -step;
    // this cycle's proportional correction, in P units
    pe    = e ? $signed({9'd0, p}) : -$signed({9'd0, p});
    acc_n = acc + pe;
    flip  = (e != e_d);
    // the phase at the window's ends: e.P/2 after each crossing (P units)
    acc_c = acc_n - ((pa + (flip ? pe : 21'sd0)) >>> 1);
    acc_a = acc_c[20] ? 21'(-acc_c) : 21'(acc_c);
    // mean transfer: acc/2^k in P units, /32 in LSB, x 2^20 -> acc << (15 - k)
    acc_x = {{9{acc_c[20]}}, acc_c};
    // the window holds n = 2^k + r cycles, 0 <= r <= 2^k: mean = acc/n, taken
    // as acc/2^k . (1 - r/2^(k+1)) (within 12 % of 2^k/n; the next window
    // takes what is left)
    dxs   = acc_x <<< (4'd15 - {1'b0, kq});
    rr    = {1'b0, xcnt} + 9'd1 - (9'd1 << kq);
    dxm   = 40'(dxs) * $signed({32'd0, rr[7:0]});
    dxf   = dxs - 30'(dxm >>> ({1'b0, kq} + 4'd1));
    adj_x = {{12{adj_val[17]}}, adj_val} <<< (FB - 8);
    g_one  = (g == 16'h8000);
    g_half = (g == 16'h4000);
    bias   = g_one ? {{3{ub[6]}}, ub, 20'd0} : (g_half ? {{5{uh[4]}}, uh, 20'd0} : 30'sd0);
  end

  function automatic logic signed [29:0] clampi(input logic signed [29:0] v);
    if (v < 0) return 30'sd0;
    else if (v > I_MAX) return I_MAX;
    else return v;
  endfunction

  always_comb begin
    ii_n = ii;
    if (int_en) ii_n = ii + step;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ii <= 30'sd128 <<< FB;
      acc <= '0; xcnt <= '0; xfer_busy <= 1'b0; xfer_run <= 1'b0; xfer_done <= 1'b0; xfer_big <= 1'b0;
      xfer_fine <= 1'b0; xfer_small <= 1'b0; e_d <= 1'b0; pa <= '0; kq <= 3'd4;
    end else begin
      xfer_done <= 1'b0;
      if (!hold) e_d <= e;
      if (load) begin
        ii <= $signed({2'b0, load_val, 20'd0});
        xfer_busy <= 1'b0; xfer_run <= 1'b0; acc <= '0;
      end else if (adj) begin
        // a band move: one writer on I (F18); the open window's sum holds the
        // old code's bias and is dropped, the sequencer opens the next one
        ii <= clampi(ii + adj_x);
        xfer_busy <= 1'b0; xfer_run <= 1'b0; acc <= '0;
      end else if (hold) begin
        xfer_busy <= 1'b0; xfer_run <= 1'b0; acc <= '0;     // a window cut by a hold (standby, open
                                          // loop) is dropped, never finished later
      end else begin
        // A window opens at the first sign change after the start (or 2
        // cycles later if none comes) and closes at the first sign change
        // after 2^k cycles (at most 1.5 x 2^k), both crossing cycles inside. Just
        // after a crossing the phase is e.s/2 on average (s the step), so the
        // phase moved in the window is taken out: acc - (e_a.P_a + e_b.P_b)/2
        // (zero for an end that is a time-out); the mean then has an error of
        // a fraction of a step over the window, not two steps.
        if (xfer_busy && !xfer_run) begin
          ii <= clampi(ii_n);
          xcnt <= xcnt + 1'b1;
          if (flip || xcnt >= 8'd1) begin
            xfer_run <= 1'b1; xcnt <= '0; acc <= pe;
            pa <= flip ? pe : '0;
          end
        end else if (xfer_busy && xcnt >= (8'd1 << kq) - 8'd1 &&
                     (flip || xcnt >= (8'd1 << kq) + (8'd1 << (kq - 3'd1)) - 8'd1)) begin
          // window complete: this cycle's correction included, the curve's
          // bias taken out (a dead zone at g = 1 instead lost drifts of up to
          // a quarter step, 1.2 % of f, which 2^-1 then could not hold)
          ii <= clampi(ii_n + dxf - bias);
          xfer_busy <= 1'b0; xfer_run <= 1'b0;
          xfer_done <= 1'b1;
          // big: the mean is over one LSB and above the window's own
          // resolution (a net imbalance of more than two signs)
          xfer_big  <= (acc_a > (21'd32 << kq)) &&   // ~1 LSB
                       (acc_a > {8'd0, p, 1'b0});
          // held: the sign mean over the window was at most 3/4 (|acc| <= 3n.P/4),
          // so the phase was held and the mean is a sound estimate
          xfer_fine <= ({9'd0, acc_a, 2'b00} <= 32'd3 * ({24'd0, xcnt} + 32'd2) * {20'd0, p});
          xfer_small <= ({9'd0, acc_a, 2'b00} <= ({24'd0, xcnt} + 32'd2) * {20'd0, p});
          acc <= '0;
        end else begin
          ii <= clampi(ii_n);
          if (xfer_busy) begin
            acc  <= acc_n;
            xcnt <= xcnt + 1'b1;
          end
        end
        if (xfer_start) begin                 // a start (re)arms the window
          xfer_busy <= 1'b1; xfer_run <= 1'b0; xcnt <= '0; acc <= '0; kq <= xfer_k;
        end
      end
    end

  assign w     = ii[FB+7:FB-16];
  assign i_int = ii[FB+7:FB];
endmodule
