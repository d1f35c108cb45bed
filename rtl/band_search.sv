`timescale 1ns/1ps
// band_search: counted band search on FCLK (R5), at most 5 windows of 64 REF
// cycles. Target count T = 8N (PSC = CK/8 over 64 REF cycles).
// The capacitive bands make the period linear in the band code, so the search
// works on the period estimate 1/count over the combined code
//   x = band.B + L(F)              (nominal LSBs of 2^-10 of f; B = band step)
// where L is the DCR's fine curve linearised: the triode legs compress the
// gain per code about 7:1 over the code (0.21 % of f at F = 0, 0.03 % at 247,
// measured tt ring, band 8; bands 0 and 15 within 15 %), so L(F) = 1024 ln
// (f(F)/f(0)), piecewise linear in 16-code steps, and its inverse in 16-unit
// steps. The search aims at the middle of L (L = 111, F ~ 70), not at code
// 128: a drift of +-2 % then stays inside the fine range (from F ~ 190, where
// the old aim often landed, -2 % ran into the rail), and the gain per code
// there (0.07 to 0.17 %) gives the proportional step 2.2 to 5.4 % of f (F17).
// and false position on 1/count solves p(x*) = 1/T between two points:
//   x* = xa + (xo - xa).(ca - T).co / (T.(ca - co)).
// Windows:
//   1  band 8, F_AIM.
//   2  the bracket end it points to (0 if fast, 15 if slow), F_AIM. Not bracketed:
//      flag, park at that end (the nearer to the target), preset, still lock.
//      The band step is measured here: B = 2^10.T.|c2 - c1| / (c1.c2.|b2 - b1|)
//      (relative period step a band in the units of L).
//   3-5 false position between the newest point and the last point on the
//      other side of the target; the result sets band and fine together (one
//      fine window using the measured band step).
// Every code_set is a window: the word crossing carries a search tag with
// the new code, and REF starts the count a few cycles after the PSC domain
// acknowledges it (F15); here the search only waits for the count.
// Stop when the true error is below 2 % of T: (|c - T| + 1).50 < T, the count
// being the true one +-1 (F12), or after window 5 (flagged unless that
// count is within 2 %: |c - T|.50 < T).
// The integrator preset comes from the last two counts (the same false
// position, fine only, band kept), or when no pair exists, from the last
// count: dL = 2^10.(T - c)/c, F = L^-1(L(F) + dL).
module band_search #(
  parameter int   CW    = 9,           // count width
  parameter logic [7:0] B_DEF = 8'd64  // band step before it is measured (7 % / 0.1 %)
) (
  input  logic          clk,           // FCLK
  input  logic          rst_n,
  input  logic          start,         // pulse
  input  logic          abort,
  input  logic [4:0]    n,
  input  logic [3:0]    s_sh,          // not used: the search works in the units of L
  input  logic          res_valid,
  input  logic [CW-1:0] res_cnt,
  output logic          code_set,      // pulse: apply band, fine
  output logic [3:0]    band,
  output logic [7:0]    fine,
  output logic          done,          // pulse: band, fine = final band and I preset
  output logic          not_br,        // pulse: target outside the bands
  output logic          lim,           // pulse: 5 windows without reaching 2 %
  output logic [7:0]    bstep,
  output logic [2:0]    nwin,
  output logic          busy,
  // a band move at a fine rail (seq): the fine code that keeps the frequency,
  // through L, as a change of I (codes): one band up, one band down
  input  logic [7:0]    i_now,
  output logic signed [9:0] rc_up,
  output logic signed [9:0] rc_dn,
  // the vernier walk's first estimates (seq): codes a unit of L at i_now,
  // 16/(L(16k + 16) - L(16k)) for its 16-code segment k, Q2.8
  output logic [9:0]    cpl,
  // U's normalisation at i_now (pi_filter): n = (8 + m).2^E / 16 {E, m}, the
  // least that gives alpha.U.K_f >= 4.4 % of f over the segment on the measured
  // rings (tt, ss and ff, every band that reaches 485 to 825 MHz there); from
  // code 192 the PROP word saturates at 4095 (+-128 LSB)
  output logic [4:0]    un,
  // the bias of a transfer window at g = 1 (ub) and 2^-1 (uh) at i_now
  // (pi_filter), LSB: the mean correction (2d - 1).s that holds the frequency
  // with steps +-s about I, d.L(I + s) + (1 - d).L(max(I - s, 0)) = L(I), s the
  // normalised step, at the segment's middle (codes 12 and 24 in the two lowest
  // segments, where W - s saturates at 0 and the bias changes fastest; from
  // code 192, where u passes 255, from the measured rings' curves)
  output logic signed [6:0] ub,
  output logic signed [4:0] uh
);
  typedef enum logic [3:0] {S_IDLE, S_MEAS, S_EVAL, S_BDIV, S_FP, S_FPW,
                            S_MOVE, S_NOM, S_NOMW, S_DONE} st_t;
  st_t st;

  localparam int XW = 14;
  // L(F) at F = 16k (k = 0..16), and F at L = 16j (j = 0..15): the measured tt
  // ring's band 8 (benches/measure/osc.py), 1024 ln(f(F)/f(0))
  function automatic logic [7:0] lk(input logic [4:0] k);
    case (k)
      5'd0: return 8'd0;
      5'd1: return 8'd32;
      5'd2: return 8'd62;
      5'd3: return 8'd83;
      5'd4: return 8'd105;
      5'd5: return 8'd121;
      5'd6: return 8'd137;
      5'd7: return 8'd150;
      5'd8: return 8'd162;
      5'd9: return 8'd172;
      5'd10: return 8'd182;
      5'd11: return 8'd190;
      5'd12: return 8'd198;
      5'd13: return 8'd205;
      5'd14: return 8'd211;
      5'd15: return 8'd217;
      5'd16: return 8'd222;
      default: return 8'd222;
    endcase
  endfunction
  function automatic logic [7:0] fj(input logic [3:0] k);
    case (k)
      4'd0: return 8'd0;
      4'd1: return 8'd7;
      4'd2: return 8'd16;
      4'd3: return 8'd24;
      4'd4: return 8'd34;
      4'd5: return 8'd45;
      4'd6: return 8'd57;
      4'd7: return 8'd71;
      4'd8: return 8'd87;
      4'd9: return 8'd105;
      4'd10: return 8'd125;
      4'd11: return 8'd150;
      4'd12: return 8'd180;
      4'd13: return 8'd216;
      4'd14: return 8'd255;
      4'd15: return 8'd255;
      default: return 8'd255;
    endcase
  endfunction
  localparam int   L_AIM = 111;             // the middle of L(0..255)
  localparam logic [7:0] F_AIM = 8'd70;     // L^-1(L_AIM)

  function automatic logic signed [XW-1:0] lfun(input logic [7:0] f);
    logic [7:0]  l0, l1;
    logic [11:0] d;
    l0 = lk({1'b0, f[7:4]});
    l1 = lk({1'b0, f[7:4]} + 5'd1);
    d  = 12'(l1 - l0) * 12'(f[3:0]);
    return XW'({1'b0, l0}) + XW'(d[11:4]);
  endfunction

  function automatic logic [7:0] linv(input logic signed [XW-1:0] v, input int lo, input int hi);
    logic [7:0]  f0, f1;
    logic [11:0] d;
    int          r;
    if (v <= 0) r = 0;
    else if (v >= 224) r = 255;
    else begin
      f0 = fj(v[7:4]);
      f1 = fj(v[7:4] + 4'd1);
      d  = 12'(f1 - f0) * 12'(v[3:0]);
      r  = int'(f0) + int'(d[11:4]);
    end
    if (r < lo) r = lo;
    if (r > hi) r = hi;
    return 8'(r);
  endfunction
  logic [7:0]  tgt;
  assign tgt = {n, 3'b000};

  // points: a newest, o last on the other side (o_ok), p previous
  logic signed [XW-1:0] xa, xo;
  logic [CW-1:0]        ca, co;
  logic [CW-1:0]        c1;                 // window 1's count (band 8): B when not bracketed
  logic [CW:0]          ad1;                // |ca - c1|
  logic [3:0]           ba;
  logic [7:0]           fa;
  logic                 o_ok, fin, sm, sc;
  logic signed [XW-1:0] dx, off;
  logic                 neg;

  // divider
  logic        dv_start, dv_busy, dv_done;
  logic [33:0] dv_num;
  logic [23:0] dv_den;
  logic [15:0] dv_q;
  divu #(.NW(34), .DW(24), .QW(16), .QB(4)) u_div (
    .clk(clk), .rst_n(rst_n), .start(dv_start), .num(dv_num), .den(dv_den),
    .busy(dv_busy), .done(dv_done), .q(dv_q));

  // error of a count
  logic signed [CW+1:0] d_new;
  logic [CW:0]          ad_new;
  logic                 near, in2;
  always_comb begin
    d_new  = $signed({2'b00, res_cnt}) - $signed({{(CW-6){1'b0}}, tgt});
    ad_new = d_new[CW+1] ? (CW+1)'(-d_new) : (CW+1)'(d_new);
    // the true 2 % bound (F12): a count is the true one +-1, so the true error
    // is below (|c - T| + 1)/T; stop only when that is below 2 % (c = T for
    // N <= 12, |c - T| <= 1 for N >= 13)
    near  = ((16'(ad_new) + 16'd1) * 16'd50) < 16'(tgt);
    in2   = (16'(ad_new) * 16'd50) < 16'(tgt);
  end

  // false position operands (a newest, o other)
  logic signed [XW:0]   ddx;
  logic signed [CW+1:0] dca, dcc;
  logic [XW:0]          addx;
  logic [CW:0]          adca, adcc;
  always_comb begin
    ddx  = $signed({xo[XW-1], xo}) - $signed({xa[XW-1], xa});
    dca  = $signed({2'b00, ca}) - $signed({{(CW-6){1'b0}}, tgt});
    dcc  = $signed({2'b00, ca}) - $signed({2'b00, co});
    addx = ddx[XW]   ? (XW+1)'(-ddx) : (XW+1)'(ddx);
    adca = dca[CW+1] ? (CW+1)'(-dca) : (CW+1)'(dca);
    adcc = dcc[CW+1] ? (CW+1)'(-dcc) : (CW+1)'(dcc);
    ad1  = (ca >= c1) ? (CW+1)'(ca - c1) : (CW+1)'(c1 - ca);
  end


  // three and four band steps (S_MOVE)
  logic signed [XW-1:0] b3, b4;
  assign b3 = XW'($signed({1'b0, bstep}) * 3);
  assign b4 = XW'($signed({1'b0, bstep}) * 4);

  // signed, saturated quotient; measured band step clamped to [8, 255]
  logic [12:0]          qsat;
  logic signed [XW-1:0] qs;
  logic [7:0]           bq;
  assign qsat = (dv_q > 16'd4095) ? 13'd4095 : dv_q[12:0];
  assign qs   = neg ? -$signed({1'b0, qsat}) : $signed({1'b0, qsat});
  assign bq   = (dv_q > 16'd255) ? 8'd255 : (dv_q < 16'd8 ? 8'd8 : dv_q[7:0]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= S_IDLE; code_set <= 1'b0; done <= 1'b0; not_br <= 1'b0;
      lim <= 1'b0; band <= 4'd8; fine <= 8'd128; bstep <= B_DEF; nwin <= '0;
      xa <= '0; xo <= '0; ca <= '0; co <= '0; c1 <= '0; ba <= 4'd8; fa <= 8'd128;
      o_ok <= 1'b0; fin <= 1'b0; sm <= 1'b0; sc <= 1'b0; dx <= '0; off <= '0; neg <= 1'b0;
      dv_start <= 1'b0; dv_num <= '0; dv_den <= '0;
    end else begin
      code_set <= 1'b0; done <= 1'b0; not_br <= 1'b0; lim <= 1'b0;
      dv_start <= 1'b0;
      if (abort) st <= S_IDLE;
      else case (st)
        S_IDLE: if (start) begin
                  nwin <= '0; o_ok <= 1'b0; band <= 4'd8; fine <= F_AIM;
                  code_set <= 1'b1; st <= S_MEAS;
                end
        S_MEAS: if (res_valid) begin
                  nwin <= nwin + 1'b1;
                  if (nwin != 3'd0 && (d_new[CW+1] != dca[CW+1])) begin
                    xo <= xa; co <= ca; o_ok <= 1'b1;     // the old newest is on the other side
                  end
                  ca <= res_cnt; ba <= band; fa <= fine; sm <= near; sc <= in2;
                  if (nwin == 3'd0) c1 <= res_cnt;
                  xa <= XW'($signed({1'b0, band}) * $signed({1'b0, bstep})) + lfun(fine);
                  st <= S_EVAL;
                end
        S_EVAL: if (sm) begin                     // below 2 %: preset and stop
                  fin <= 1'b1;
                  if (nwin >= 3'd3 && o_ok) st <= S_FP; else st <= S_NOM;
                end else if (nwin == 3'd1) begin
                  band <= dca[CW+1] ? 4'd15 : 4'd0;   // slow: up to 15; fast: down to 0
                  fine <= F_AIM; code_set <= 1'b1; st <= S_MEAS;
                end else if (nwin == 3'd2) begin
                  if (!o_ok) begin                  // not bracketed: park at this end, but
                    // measure B all the same: the vernier walk's first moves start from
                    // it (the reset value 64 was 2.5x short of ss's top band step)
                    not_br <= 1'b1; fin <= 1'b1;
                    dv_num   <= (34'(tgt) * 34'(ad1)) << 10;
                    dv_den   <= 24'(ca) * 24'(c1) * {20'd0, (ba > 4'd8) ? ba - 4'd8 : 4'd8 - ba};
                    dv_start <= 1'b1; st <= S_BDIV;
                  end else begin
                    // band step: B = 2^(S+1).T.|c2-c1| / (c1.c2.|b2-b1|)
                    dv_num   <= (34'(tgt) * 34'(adcc)) << 10;
                    dv_den   <= 24'(ca) * 24'(co) * {20'd0, (ba > 4'd8) ? ba - 4'd8 : 4'd8 - ba};
                    dv_start <= 1'b1; fin <= 1'b0; st <= S_BDIV;
                  end
                end else if (nwin == 3'd5) begin    // out of windows; flagged
                  lim <= !sc; fin <= 1'b1;          // unless the count is within 2 %
                  if (o_ok) st <= S_FP; else st <= S_NOM;
                end else begin
                  fin <= 1'b0; st <= S_FP;
                end
        S_BDIV: if (dv_done) begin
                  bstep <= bq;
                  xa <= XW'($signed({1'b0, ba})   * $signed({1'b0, bq})) + lfun(fa);
                  xo <= XW'($signed({1'b0, 4'd8}) * $signed({1'b0, bq})) + lfun(fa);
                  st <= S_FP;
                end
        S_FP:   if (dcc == '0 || !o_ok) st <= S_NOM;
                else begin
                  dv_num   <= 34'(addx) * 34'(adca) * 34'(co);
                  dv_den   <= 24'(tgt) * 24'(adcc);
                  neg      <= ddx[XW] ^ dca[CW+1] ^ dcc[CW+1];
                  dv_start <= 1'b1; st <= S_FPW;
                end
        S_FPW:  if (dv_done) begin
                  dx  <= qs;
                  off <= lfun(fa) + qs;
                  if (fin) st <= S_DONE; else st <= S_MOVE;
                end
        S_MOVE: begin                             // toward |off - L_AIM| <= B/2: four bands
                                                  // a cycle while that far, then one (F15: the
                                                  // walk from band 0 or 15 at a slow FCLK)
                  if (off > XW'(L_AIM) + $signed({7'd0, bstep[7:1]}) + b3 && band <= 4'd11) begin
                    band <= band + 4'd4; off <= off - b4;
                  end else if (off < XW'(L_AIM) - $signed({7'd0, bstep[7:1]}) - b3 && band >= 4'd4) begin
                    band <= band - 4'd4; off <= off + b4;
                  end else if (off > XW'(L_AIM) + $signed({7'd0, bstep[7:1]}) && band != 4'd15) begin
                    band <= band + 1'b1; off <= off - $signed({6'd0, bstep});
                  end else if (off < XW'(L_AIM) - $signed({7'd0, bstep[7:1]}) && band != 4'd0) begin
                    band <= band - 1'b1; off <= off + $signed({6'd0, bstep});
                  end else begin
                    fine <= linv(off, 16, 240);
                    code_set <= 1'b1; st <= S_MEAS;
                  end
                end
        S_NOM:  begin                             // dL = 2^10.(T - c)/c from the newest count
                  dv_num   <= 34'(adca) << 10;
                  dv_den   <= 24'(ca);
                  neg      <= !dca[CW+1];         // c > T: slow down
                  dv_start <= 1'b1; st <= S_NOMW;
                end
        S_NOMW: if (dv_done) begin dx <= qs; st <= S_DONE; end
        S_DONE: begin
                  band <= ba;
                  fine <= linv(lfun(fa) + dx, 8, 247);
                  done <= 1'b1; st <= S_IDLE;
                end
        default: st <= S_IDLE;
      endcase
    end

  assign busy = (st != S_IDLE);
  always_comb
    case (i_now[7:4])
      4'd0: cpl = 10'd128;   4'd1: cpl = 10'd137;   4'd2: cpl = 10'd195;   4'd3: cpl = 10'd186;
      4'd4: cpl = 10'd256;   4'd5: cpl = 10'd256;   4'd6: cpl = 10'd315;   4'd7: cpl = 10'd341;
      4'd8: cpl = 10'd410;   4'd9: cpl = 10'd410;   4'd10: cpl = 10'd512;  4'd11: cpl = 10'd512;
      4'd12: cpl = 10'd585;  4'd13: cpl = 10'd683;  4'd14: cpl = 10'd683;  default: cpl = 10'd819;
    endcase
  always_comb
    case (i_now[7:4])
      4'd0: un = {2'd1, 3'd0};   4'd1: un = {2'd1, 3'd0};   4'd2: un = {2'd1, 3'd2};   4'd3: un = {2'd1, 3'd3};
      4'd4: un = {2'd1, 3'd5};   4'd5: un = {2'd1, 3'd6};   4'd6: un = {2'd2, 3'd0};   4'd7: un = {2'd2, 3'd1};
      4'd8: un = {2'd2, 3'd3};   4'd9: un = {2'd2, 3'd4};   4'd10: un = {2'd2, 3'd5};  4'd11: un = {2'd2, 3'd6};
      4'd12: un = {2'd3, 3'd0};  4'd13: un = {2'd3, 3'd1};  4'd14: un = {2'd3, 3'd1};  default: un = {2'd3, 3'd3};
    endcase
  always_comb
    case (i_now[7:4])
      4'd0: ub = -7'sd17;  4'd1: ub = -7'sd3;  4'd2: ub = 7'sd8;   4'd3: ub = 7'sd9;
      4'd4: ub = 7'sd12;   4'd5: ub = 7'sd12;  4'd6: ub = 7'sd16;  4'd7: ub = 7'sd19;
      4'd8: ub = 7'sd28;   4'd9: ub = 7'sd31;  4'd10: ub = 7'sd34; 4'd11: ub = 7'sd37;
      4'd12: ub = 7'sd46;  4'd13: ub = 7'sd43; 4'd14: ub = 7'sd39; default: ub = 7'sd35;
    endcase
  always_comb
    case (i_now[7:4])
      4'd0: uh = -5'sd4;   4'd1: uh = 5'sd2;   4'd2: uh = 5'sd2;   4'd3: uh = 5'sd2;
      4'd4: uh = 5'sd3;    4'd5: uh = 5'sd3;   4'd6: uh = 5'sd4;   4'd7: uh = 5'sd5;
      4'd8: uh = 5'sd7;    4'd9: uh = 5'sd8;   4'd10: uh = 5'sd9;  4'd11: uh = 5'sd9;
      4'd12: uh = 5'sd12;  4'd13: uh = 5'sd15; 4'd14: uh = 5'sd14; default: uh = 5'sd15;
    endcase
  assign rc_up = $signed({2'b0, linv(lfun(i_now) - $signed({6'd0, bstep}), 0, 255)}) - $signed({2'b0, i_now});
  assign rc_dn = $signed({2'b0, linv(lfun(i_now) + $signed({6'd0, bstep}), 0, 255)}) - $signed({2'b0, i_now});
endmodule
