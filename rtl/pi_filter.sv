`timescale 1ns/1ps
// pi_filter: proportional-integral filter, on FCLK, in fine LSBs.
//   proportional: step g.alpha.U.e, U = 2^S, carried by the PROP word
//     P = 2.g.alpha.U.16 = g.2^(S - a + 5) (saturated at 1023) and BBUP in the
//     DCR: the direct path (R2); W carries -P/32 (dco_code), so +-P/32 LSB.
//   integral: I <- I + g.beta.U.e, in LSBs with a 20-bit fraction;
//     the step in I fraction units is g_q15 . 2^(S - b + 5).
//   transfer (R1): over 2^k cycles, sum the proportional correction actually
//     applied (e.P/32 LSB a cycle) and add its mean to I once; `xfer_big`
//     says the mean was above one LSB and above the window's resolution
//     (more than two signs of net imbalance): the caller runs another window.
// alpha = 2^-a, beta = 2^-b keep their values throughout: the transfer, not a
// gear shift, removes the integral tail (tau = alpha/beta cycles).
module pi_filter (
  input  logic        clk,            // FCLK
  input  logic        rst_n,
  input  logic        e,              // 1: +1
  input  logic [15:0] g,              // gain word, Q1.15
  input  logic [3:0]  a_sh, s_sh,
  input  logic [4:0]  b_sh,
  input  logic        p_en,           // proportional path on (off in search)
  input  logic        int_en,         // integrate this cycle
  input  logic        ramp,           // pull-in: I <- I + e.P/512 (1/16 of the step)
  input  logic        hold,           // freeze I, P and the transfer
  input  logic        load,           // I <- load_val.0
  input  logic [7:0]  load_val,
  input  logic        adj,            // I <- I + adj_val (band move re-centre)
  input  logic signed [9:0] adj_val,
  input  logic        xfer_start,
  input  logic [2:0]  xfer_k,         // window 2^k cycles (5: 32, 3: 8)
  output logic        xfer_busy,
  output logic        xfer_done,      // pulse
  output logic        xfer_big,       // valid with xfer_done
  output logic [23:0] w,              // I as 8.16
  output logic [9:0]  p,
  output logic [7:0]  i_int
);
  localparam int FB = 20;
  localparam logic signed [29:0] I_MAX = (30'sd256 <<< FB) - 30'sd1;
  logic signed [29:0] ii, step, ii_n, dxf, adj_x, acc_x;
  logic signed [18:0] acc, acc_n, pe;      // sum of +-P over up to 2^7 cycles
  logic [7:0]         xcnt;
  logic signed [6:0]  shp, shi;
  logic [31:0]        pw;

  // P = g << (S - a - 10); integral step = g << (S - b + 5)
  always_comb begin
    shp = $signed({3'b0, s_sh}) - $signed({3'b0, a_sh}) - 7'sd10;
    pw  = (shp >= 0) ? ({16'd0, g} << shp[3:0]) : ({16'd0, g} >> (-shp));
    p   = !p_en ? 10'd0 : ((pw > 32'd1023) ? 10'd1023 : pw[9:0]);
    shi = $signed({3'b0, s_sh}) - $signed({2'b0, b_sh}) + 7'sd5;
    if (shi >= 0) step = 30'($signed({14'd0, g}) <<< (shi > 7'sd12 ? 4'd12 : shi[3:0]));
    else          step = 30'($signed({14'd0, g}) >>> (-shi));
    if (!e) step = -step;
    // this cycle's proportional correction, in P units
    pe    = e ? $signed({9'd0, p}) : -$signed({9'd0, p});
    acc_n = acc + pe;
    // mean transfer: acc/2^k in P units, /32 in LSB, x 2^20 -> acc << (15 - k)
    acc_x = {{11{acc_n[18]}}, acc_n};
    dxf   = acc_x <<< (4'd15 - {1'b0, xfer_k});
    adj_x = {{20{adj_val[9]}}, adj_val} <<< FB;
  end

  function automatic logic signed [29:0] clampi(input logic signed [29:0] v);
    if (v < 0) return 30'sd0;
    else if (v > I_MAX) return I_MAX;
    else return v;
  endfunction

  always_comb begin
    ii_n = ii;
    if (int_en) ii_n = ii + step;
    if (ramp)   ii_n = ii + (e ? ($signed({20'd0, p}) <<< 11) : -($signed({20'd0, p}) <<< 11));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ii <= 30'sd128 <<< FB;
      acc <= '0; xcnt <= '0; xfer_busy <= 1'b0; xfer_done <= 1'b0; xfer_big <= 1'b0;
    end else begin
      xfer_done <= 1'b0;
      if (load) begin
        ii <= $signed({2'b0, load_val, 20'd0});
        xfer_busy <= 1'b0; acc <= '0;
      end else if (adj) begin
        ii <= clampi(ii + adj_x);
      end else if (!hold) begin
        if (xfer_busy && !xfer_start && xcnt >= (8'd1 << xfer_k) - 8'd1) begin
          // window complete: this cycle's correction included
          ii <= clampi(ii_n + dxf);
          xfer_busy <= 1'b0;
          xfer_done <= 1'b1;
          // big: the mean is over one LSB and above the window's own
          // resolution (a net imbalance of more than two signs)
          xfer_big  <= ((acc_n < 0 ? -acc_n : acc_n) > (19'sd32 <<< xfer_k)) &&
                       ((acc_n < 0 ? -acc_n : acc_n) > $signed({8'd0, p, 1'b0}));
          acc <= '0;
        end else begin
          ii <= clampi(ii_n);
          if (xfer_busy) begin
            acc  <= acc_n;
            xcnt <= xcnt + 1'b1;
          end
        end
        if (xfer_start) begin                 // a start (re)opens the window: one left
          xfer_busy <= 1'b1; xcnt <= '0; acc <= '0;   // open by standby is dropped
        end
      end
    end

  assign w     = ii[FB+7:FB-16];
  assign i_int = ii[FB+7:FB];
endmodule
