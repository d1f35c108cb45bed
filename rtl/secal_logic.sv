`timescale 1ns/1ps
// secal_logic: the loop logic of SECAL. Three clock domains:
//   REF  (always running): regs, wake, windows, monitor
//   FCLK (divider output; stopped in reset and standby): seq, band_search,
//        pi_filter, algc, lock_detect
//   PSC  (prescaler output; stopped in reset and standby): psc_count,
//        dco_code, dsm
// Crossings: words by xing_word (toggle-and-hold with acknowledge), levels by
// sync2. The DCO word {band, v, W, P} crosses FCLK -> PSC once, whole (R4);
// counts cross PSC -> REF -> FCLK; the configuration (and N) REF -> FCLK; the
// status FCLK -> REF. Reset: rst_n asserts everywhere at once; each domain
// releases on its own clock (rst_sync).
// Ports: docs/design.md. Registers: docs/registers.md.
`ifndef SECAL_G1
`define SECAL_G1 4'd4
`endif
`ifndef SECAL_G2
`define SECAL_G2 4'd4
`endif
module secal_logic (
  input  logic        ref_clk,  // REF
  input  logic        fclk,     // FCLK
  input  logic        psc,      // PSC
  input  logic        sgn,      // SGN: BBUP sampled on FCLK's falling edge
  input  logic        rup,      // RUP: one-FCLK pulse, stretched UP and BBUP
  input  logic        rdn,      // RDN: one-FCLK pulse, stretched DN and BBDN
  input  logic        rst_n,    // asynchronous, active low
  input  logic        stby,     // standby request (pin)
  input  logic [3:0]  paddr,
  input  logic        psel, penable, pwrite,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        lock, irq,
  output logic        dcr_en, run, psc_rstb, pfd_rstb, sync,
  output logic [4:0]  n,
  output logic [14:0] band_t,
  output logic [15:0] band_v,   // the vernier: BAND_V[j] high takes sub-unit j off (F19)
  output logic [14:0] fine_t,
  output logic [3:0]  fine_b,
  output logic        dith,
  output logic [11:0] prop
);
  localparam int CWA = 9;    // search count width
  localparam int CWB = 11;   // monitor count width
  localparam int FW  = 16;   // W fraction bits to the DCO word
  // register defaults (docs/registers.md)
  localparam logic [3:0] A_SH = 4'd4, S_SH = 4'd9, G1_SH = `SECAL_G1, G2_SH = `SECAL_G2, GMIN_SH = 4'd10,
                         GW_SH = 4'd0, LK_SH = 4'd4, UL_SH = 4'd2;
  localparam logic [4:0] B_SH = 5'd14, LK_CNT = 5'd16;

  // ---------------------------------------------------------------- resets
  // wake's acknowledge time-out holds the FCLK domain in reset (asserted from
  // REF, released on FCLK: F8, F20). The PSC domain keeps its word: the reset
  // FCLK side sends the reset code through the crossing, on a PSC edge (R4).
  // The REF ends of the FCLK crossings and the search windows go through the
  // same reset (rst_x_n), or a reset FCLK side would take a stale request or
  // result from a REF side that kept its toggle.
  logic rst_ref_n, rst_f_n, rst_p_n, rst_x_n, dom_rst;
  rst_sync u_rs_ref (.clk(ref_clk), .rst_n(rst_n), .rst_n_out(rst_ref_n));
  rst_sync u_rs_x   (.clk(ref_clk), .rst_n(rst_n & ~dom_rst), .rst_n_out(rst_x_n));
  rst_sync u_rs_f   (.clk(fclk),    .rst_n(rst_n & ~dom_rst), .rst_n_out(rst_f_n));
  rst_sync u_rs_p   (.clk(psc),     .rst_n(rst_n), .rst_n_out(rst_p_n));
  logic rst_fg_n;   // FCLK, power-on reset only: the DCO word's tag and crossing
  rst_sync u_rs_fg  (.clk(fclk),    .rst_n(rst_n), .rst_n_out(rst_fg_n));

  // ================================================================ REF
  logic       ctrl_stby, ctrl_open, restart, n_write;
  logic [3:0] a_sh, s_sh, g1_sh, g2_sh, gmin_sh, gw_sh, lk_sh, ul_sh, f_th;
  logic [4:0] b_sh, lk_cnt;
  logic [5:0] lr16;
  logic [2:0] lr_sl;
  logic       preset_wr;
  logic [3:0] pre_band;
  logic [7:0] pre_fine;
  logic [9:0] p_th;
  logic [3:0] vres;
  logic [15:0] st_word, fine_word, gain_word, cnt_word, search_word, bstep_word, phase_word;
  logic [7:0] flag_set;
  logic       seq_ack_s, in_restart_s, lock_s, hb_s;
  logic       stby_req, running, codes_valid, ack_timeout;
  logic       stale, stale_ev, reacq, wd_armed, cnt_stale;
  logic [2:0] wstate;

  regs #(.A_SH(A_SH), .B_SH(B_SH), .S_SH(S_SH), .G1_SH(G1_SH), .G2_SH(G2_SH), .GMIN_SH(GMIN_SH),
         .GW_SH(GW_SH), .LK_SH(LK_SH), .UL_SH(UL_SH), .LK_CNT(LK_CNT)) u_regs (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .paddr(paddr), .psel(psel), .penable(penable), .pwrite(pwrite), .pwdata(pwdata), .prdata(prdata),
    .ctrl_stby(ctrl_stby), .ctrl_open(ctrl_open), .restart(restart), .n_write(n_write), .n(n),
    .seq_in_restart(in_restart_s),
    .a_sh(a_sh), .s_sh(s_sh), .g1_sh(g1_sh), .g2_sh(g2_sh), .gmin_sh(gmin_sh), .gw_sh(gw_sh),
    .lk_sh(lk_sh), .ul_sh(ul_sh), .f_th(f_th), .b_sh(b_sh), .lk_cnt(lk_cnt), .lr16(lr16), .lr_sl(lr_sl),
    .p_th(p_th), .vres(vres), .preset_wr(preset_wr), .pre_band(pre_band), .pre_fine(pre_fine),
    .status(st_word), .fine_word(fine_word), .gain(gain_word), .cnt_word(cnt_word),
    .search_word(search_word), .bstep_word(bstep_word), .phase_word(phase_word),
    .flag_set(flag_set), .irq(irq));

  logic rs_req_f, rs_req_s, rs_ack_r, rs_ack_f;   // divider resync after the search
  wake u_wake (
    .clk(ref_clk), .rst_n(rst_ref_n), .stby_in(stby | ctrl_stby), .seq_ack(seq_ack_s),
    .lock_s(lock_s), .cv_clear(n_write), .hold(restart), .cv_set(preset_wr), .hb_s(hb_s),
    .cnt_stale(cnt_stale), .seq_in_restart(in_restart_s), .rs_req(rs_req_s), .rs_ack(rs_ack_r),
    .dcr_en(dcr_en), .run(run), .psc_rstb(psc_rstb), .pfd_rstb(pfd_rstb), .sync(sync),
    .stby_req(stby_req), .running(running), .codes_valid(codes_valid),
    .ack_timeout(ack_timeout), .stale(stale), .stale_ev(stale_ev), .reacq(reacq), .dom_rst(dom_rst),
    .wd_armed(wd_armed), .wstate(wstate));

  // search window: request from FCLK, count from PSC, result to FCLK
  logic           mreq_r, bnd_a_tgl, bnd_b_tgl, cnt_a_v, cnt_b_v, res_v, res_stale, b_edge;
  logic [CWA-1:0] cnt_a_r, res_cnt;
  logic [CWB-1:0] cnt_b_r, last_cnt;
  // F15: a search window starts on the PSC domain's acknowledgement of the new
  // code (the word's search tag, back to REF), two REF cycles after REF sees it
  // The window starts only while the search runs (its busy level, synchronised
  // to REF): a domain reset of FCLK (the watchdog's restart) returns the tag to
  // its reset value, which REF would otherwise take for a new search code.
  logic tag_p, tag_r, tag_r_d, srch_s;
  logic bs_busy;                          // FCLK: band_search running
  sync2 u_s_tag (.clk(ref_clk), .rst_n(rst_ref_n), .d(tag_p), .q(tag_r));
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) tag_r_d <= 1'b0;
    else            tag_r_d <= tag_r;
  assign mreq_r = (tag_r ^ tag_r_d) && srch_s;
  windows #(.WA(CWA), .SETTLE(2)) u_win (
    .clk(ref_clk), .rst_n(rst_x_n), .meas_req(mreq_r), .abort(!srch_s), .bnd_a_tgl(bnd_a_tgl),
    .cnt_a_valid(cnt_a_v), .cnt_a(cnt_a_r), .res_valid(res_v), .res_cnt(res_cnt),
    .res_stale(res_stale), .running(running), .bnd_b_tgl(bnd_b_tgl), .b_edge(b_edge));

  // status from FCLK (snapshot)
  localparam int SW = 63;
  logic [SW-1:0] snap_f, snap_r;
  logic          snap_v;
  wire [4:0]  r_vern   = snap_r[62:58];
  wire        r_evlost = snap_r[57];
  wire        r_ghi    = snap_r[56];
  wire [3:0]  r_state  = snap_r[55:52];
  wire [3:0]  r_band   = snap_r[51:48];
  wire [7:0]  r_fine   = snap_r[47:40];
  wire [15:0] r_gain   = snap_r[39:24];
  wire signed [9:0] r_imb = snap_r[23:14];
  wire        r_blk    = snap_r[13];
  wire [7:0]  r_bstep  = snap_r[12:5];
  wire [2:0]  r_nwin   = snap_r[4:2];
  wire        r_evrail = snap_r[1];
  wire        r_evsrch = snap_r[0];

  logic flag_freq, flag_phase, flag_gain, armed;
  monitor #(.WB(CWB)) u_mon (
    .clk(ref_clk), .rst_n(rst_ref_n), .running(running), .lock_s(lock_s),
    .disarm(stby_req | restart | n_write | stale), .n(n), .b_edge(b_edge),
    .cnt_valid(cnt_b_v), .cnt(cnt_b_r), .f_th(f_th), .p_th(p_th),
    .blk_tgl(r_blk), .imbalance(r_imb), .gain_hi(r_ghi),
    .flag_freq(flag_freq), .flag_phase(flag_phase), .flag_gain(flag_gain),
    .cnt_stale(cnt_stale), .armed(armed), .last_cnt(last_cnt));

  // event toggles from FCLK become sticky flags
  logic evrail_d, evsrch_d, evlost_d;
  logic [CWA-1:0] last_search;
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      evrail_d <= 1'b0; evsrch_d <= 1'b0; evlost_d <= 1'b0; last_search <= '0;
    end else begin
      if (dom_rst) begin evrail_d <= 1'b0; evsrch_d <= 1'b0; evlost_d <= 1'b0; end   // FCLK's toggles restart at 0
      else if (snap_v) begin evrail_d <= r_evrail; evsrch_d <= r_evsrch; evlost_d <= r_evlost; end
      if (res_v) last_search <= res_cnt;
    end
  assign flag_set = {stale_ev,
                     snap_v && !dom_rst && (r_evlost != evlost_d),
                     ack_timeout,
                     snap_v && !dom_rst && (r_evsrch != evsrch_d),
                     snap_v && !dom_rst && (r_evrail != evrail_d),
                     flag_gain, flag_phase, flag_freq};

  assign st_word     = {r_band, stby_req, wstate, armed, codes_valid, running, lock, r_state};
  assign fine_word   = {1'b0, r_nwin, r_band, r_fine};
  assign gain_word   = r_gain;
  assign cnt_word    = {{(16-CWB){1'b0}}, last_cnt};
  assign search_word = {{(16-CWA){1'b0}}, last_search};
  assign bstep_word  = {3'd0, r_vern, r_bstep};
  assign phase_word  = {{6{r_imb[9]}}, r_imb};

  // restart (or a write of N) drops it at once; a stale clock holds it low
  // until a fresh lock after the forced reacquisition (wake's watchdog, F8)
  assign lock = lock_s & running & ~stale & ~restart & ~reacq;

  // configuration to FCLK, whole
  localparam int CFW = 72;
  localparam logic [CFW-1:0] CF_RST = {4'd12, 4'd8, 8'd128, 6'd44, 3'd0,
                                       5'd16, A_SH, B_SH, S_SH, G1_SH, G2_SH, GMIN_SH, GW_SH, LK_SH, UL_SH, LK_CNT};
  wire [CFW-1:0] cfg_r = {vres, pre_band, pre_fine, lr16, lr_sl,
                          n, a_sh, b_sh, s_sh, g1_sh, g2_sh, gmin_sh, gw_sh, lk_sh, ul_sh, lk_cnt};
  logic [CFW-1:0] cfg_f;

  // ================================================================ crossings
  logic cfg_v_unused, snap_busy_unused, cfg_busy_unused, res_busy_unused;
  logic ca_busy_unused, cb_busy_unused, code_busy_unused;
  logic cfg_tk_unused, snap_tk_unused, res_tk_unused, ca_tk_unused, cb_tk_unused;

  xing_word #(.W(CFW), .RST_VAL(CF_RST)) u_x_cfg (
    .s_clk(ref_clk), .s_rst_n(rst_x_n), .s_load(1'b1), .s_data(cfg_r),
    .s_busy(cfg_busy_unused), .s_taken(cfg_tk_unused),
    .d_clk(fclk), .d_rst_n(rst_f_n), .d_valid(cfg_v_unused), .d_data(cfg_f));

  logic stby_req_f, restart_f, open_f, cv_f;
  sync2 #(.W(4), .RST_VAL(4'b0100)) u_s_rf (.clk(fclk), .rst_n(rst_f_n),
    .d({stby_req, restart | reacq, ctrl_open, codes_valid}), .q({stby_req_f, restart_f, open_f, cv_f}));

  sync2 u_s_rsq (.clk(ref_clk), .rst_n(rst_ref_n), .d(rs_req_f), .q(rs_req_s));
  sync2 u_s_rsa (.clk(fclk), .rst_n(rst_f_n), .d(rs_ack_r), .q(rs_ack_f));

  logic stby_ack_f, in_restart_f, lock_f, hb_f;
  sync2 #(.W(5)) u_s_fr (.clk(ref_clk), .rst_n(rst_ref_n),
    .d({stby_ack_f, in_restart_f, lock_f, hb_f, bs_busy}),
    .q({seq_ack_s, in_restart_s, lock_s, hb_s, srch_s}));

  // the search count: straight from PSC (F15); through REF only when no count
  // came back (stale: the prescaler stopped), so the search never waits forever
  logic           res_f_v, res_fp_v, res_fr_v;
  logic [CWA-1:0] res_f, res_fp, res_fr;
  xing_word #(.W(CWA)) u_x_res (
    .s_clk(ref_clk), .s_rst_n(rst_x_n), .s_load(res_v && res_stale), .s_data(res_cnt),
    .s_busy(res_busy_unused), .s_taken(res_tk_unused),
    .d_clk(fclk), .d_rst_n(rst_f_n), .d_valid(res_fr_v), .d_data(res_fr));
  assign res_f_v = res_fp_v || res_fr_v;
  assign res_f   = res_fp_v ? res_fp : res_fr;

  xing_word #(.W(SW)) u_x_snap (
    .s_clk(fclk), .s_rst_n(rst_f_n), .s_load(1'b1), .s_data(snap_f),
    .s_busy(snap_busy_unused), .s_taken(snap_tk_unused),
    .d_clk(ref_clk), .d_rst_n(rst_x_n), .d_valid(snap_v), .d_data(snap_r));

  // ================================================================ FCLK
  wire [4:0] f_n      = cfg_f[46:42];
  wire [3:0] f_a      = cfg_f[41:38];
  wire [4:0] f_b      = cfg_f[37:33];
  wire [3:0] f_s      = cfg_f[32:29];
  wire [3:0] f_g1     = cfg_f[28:25];
  wire [3:0] f_g2     = cfg_f[24:21];
  wire [3:0] f_gmin   = cfg_f[20:17];
  wire [3:0] f_gw     = cfg_f[16:13];
  wire [3:0] f_lk     = cfg_f[12:9];
  wire [3:0] f_ul     = cfg_f[8:5];
  wire [4:0] f_lkcnt  = cfg_f[4:0];
  wire [2:0] f_lrsl   = cfg_f[49:47];
  wire [5:0] f_lr16   = cfg_f[55:50];
  wire [7:0] f_pfine  = cfg_f[63:56];
  wire [3:0] f_pband  = cfg_f[67:64];
  wire [3:0] f_vres   = cfg_f[71:68];

  logic        bs_start, bs_abort, bs_code_set, bs_done, bs_not_br, bs_lim;
  logic [3:0]  bs_band, band;
  logic [7:0]  bs_fine, bs_bstep, i_int;
  logic [2:0]  bs_nwin;
  logic signed [9:0] bs_rc_up, bs_rc_dn;              // a whole band's re-centre through L
  logic [9:0]  bs_cpl;                                 // codes a unit of L at I
  logic [4:0]  bs_un;                                  // U's normalisation at I
  logic signed [6:0] bs_ub;                            // a g = 1 window's bias at I
  logic signed [4:0] bs_uh;                            // a 2^-1 window's
  logic [4:0]  vern;                                   // the vernier v, 0..16
  logic        code_busy;                       // the DCO word crossing is delivering a word
  logic        p_en, int_en, pi_hold, pi_load, pi_adj, xfer_start, xfer_busy, xfer_done, xfer_big;
  logic [7:0]  pi_load_val;
  logic signed [17:0] pi_adj_val;
  logic [2:0]  xfer_k;
  logic [23:0] w_f;
  logic [11:0] p_f;
  logic        g_en, g_nofall, g_init, g_wake, ld_en, ld_clear, ld_lock, ld_lost, blk_tgl;
  logic [15:0] g, ymag;
  logic        g_run, g_bias, xfer_fine, xfer_small, g_load;
  logic [3:0]  g_ls;
  logic signed [9:0] imbalance;
  logic [3:0]  state;
  logic        ev_rail, ev_search, xload, ev_lost, ld_ghi;

  seq u_seq (
    .clk(fclk), .rst_n(rst_f_n), .stby_req(stby_req_f), .restart(restart_f), .open_loop(open_f),
    .cv(cv_f), .pre_band(f_pband), .pre_fine(f_pfine), .e(sgn), .rs_req(rs_req_f), .rs_ack(rs_ack_f),
    .g_load(g_load), .g_ls(g_ls), .g_low(g <= (16'h8000 >> (f_gmin - 4'd1))),
    .g_rise(g > 16'h0200),
    .xfer_fine(xfer_fine), .xfer_small(xfer_small), .xload(xload), .xbusy(code_busy),
    .bs_start(bs_start), .bs_abort(bs_abort), .bs_code_set(bs_code_set), .bs_done(bs_done),
    .bs_not_br(bs_not_br), .bs_lim(bs_lim), .bs_band(bs_band), .bs_fine(bs_fine), .bs_bstep(bs_bstep),
    .rc_up(bs_rc_up), .rc_dn(bs_rc_dn), .cpl(bs_cpl), .vres(f_vres), .w_i(w_f), .vern(vern),
    .p_en(p_en), .int_en(int_en), .pi_hold(pi_hold), .pi_load(pi_load), .pi_adj(pi_adj),
    .xfer_start(xfer_start), .pi_load_val(pi_load_val), .pi_adj_val(pi_adj_val), .xfer_k(xfer_k),
    .xfer_busy(xfer_busy), .xfer_done(xfer_done), .i_int(i_int),
    .g_en(g_en), .g_nofall(g_nofall), .g_init(g_init), .g_wake(g_wake), .ld_en(ld_en), .ld_clear(ld_clear),
    .ld_lock(ld_lock), .ld_lost(ld_lost), .band(band), .state(state),
    .stby_ack(stby_ack_f), .in_restart(in_restart_f), .lock_f(lock_f),
    .ev_rail(ev_rail), .ev_search(ev_search), .hb(hb_f));

  band_search #(.CW(CWA)) u_bs (
    .clk(fclk), .rst_n(rst_f_n), .start(bs_start), .abort(bs_abort), .n(f_n), .s_sh(f_s),
    .res_valid(res_f_v), .res_cnt(res_f),
    .code_set(bs_code_set), .band(bs_band), .fine(bs_fine), .done(bs_done),
    .not_br(bs_not_br), .lim(bs_lim), .bstep(bs_bstep), .nwin(bs_nwin), .busy(bs_busy),
    .i_now(i_int), .rc_up(bs_rc_up), .rc_dn(bs_rc_dn), .cpl(bs_cpl), .un(bs_un), .ub(bs_ub), .uh(bs_uh));

  algc u_algc (
    .clk(fclk), .rst_n(rst_f_n), .en(g_en), .no_fall(g_nofall), .e(sgn), .init(g_init), .load_wake(g_wake),
    .load_s(g_load), .ls_sh(g_ls),
    .g1_sh(f_g1), .g2_sh(f_g2), .gmin_sh(f_gmin), .gw_sh(f_gw), .g(g), .ymag(ymag),
    .run_s(g_run), .bias_s(g_bias));

  pi_filter u_pi (
    .clk(fclk), .rst_n(rst_f_n), .e(sgn), .g(g), .a_sh(f_a), .s_sh(f_s), .b_sh(f_b), .un(bs_un), .ub(bs_ub), .uh(bs_uh),
    .p_en(p_en), .int_en(int_en), .hold(pi_hold), .load(pi_load), .load_val(pi_load_val),
    .adj(pi_adj), .adj_val(pi_adj_val), .xfer_start(xfer_start), .xfer_k(xfer_k),
    .xfer_busy(xfer_busy), .xfer_done(xfer_done), .xfer_big(xfer_big), .xfer_fine(xfer_fine), .xfer_small(xfer_small),
    .w(w_f), .p(p_f), .i_int(i_int));

  lock_detect u_ld (
    .clk(fclk), .rst_n(rst_f_n), .en(ld_en), .clear(ld_clear), .e(sgn), .ymag(ymag), .run_s(g_run),
    .lk_sh(f_lk), .ul_sh(f_ul), .lk_cnt(f_lkcnt), .n(f_n), .lr16(f_lr16), .lr_sl(f_lrsl),
    .rup(rup), .rdn(rdn),
    .lock(ld_lock), .lost(ld_lost), .imbalance(imbalance), .gain_hi(ld_ghi), .blk_tgl(blk_tgl));

  // loss of lock: a toggle to REF (the sticky lock-lost flag)
  always_ff @(posedge fclk or negedge rst_f_n)
    if (!rst_f_n) ev_lost <= 1'b0;
    else if (ld_lost) ev_lost <= ~ev_lost;

  assign snap_f = {vern, ev_lost, ld_ghi, state, band, i_int, g, imbalance, blk_tgl, bs_bstep, bs_nwin, ev_rail, ev_search};

  // the DCO word, whole, to PSC, with the search tag (F15): the tag toggles on
  // the edge that puts a search code into the word (seq takes band and I one
  // cycle after code_set); in the search the crossing loads only a new code, so
  // it is idle when one comes and no round trip is waited for
  // The tag keeps its value through the watchdog's domain reset (power-on reset
  // only): PSC keeps the last word, and a tag returned to 0 would read there as
  // a new search code.
  // A tag turn waits in mtag_new until a word carries it: two codes set while the
  // crossing was busy (a search cut by a restart and begun again) turned the tag
  // twice before any word was sent, so PSC never saw a new tag and no window opened.
  logic mtag, mtag_q, mtag_new, mtag_sent, cs_d1;
  always_ff @(posedge fclk or negedge rst_f_n)
    if (!rst_f_n) cs_d1 <= 1'b0;
    else          cs_d1 <= bs_code_set;
  assign mtag = mtag_q ^ mtag_new;
  always_ff @(posedge fclk or negedge rst_fg_n)
    if (!rst_fg_n) begin
      mtag_q <= 1'b0; mtag_new <= 1'b0; mtag_sent <= 1'b0;
    end else if (xload) begin
      mtag_q <= mtag; mtag_new <= cs_d1; mtag_sent <= mtag;
    end else if (cs_d1) mtag_new <= 1'b1;
  wire code_load = !bs_busy || (mtag != mtag_sent);
  localparam int DWW = 1 + 4 + 5 + 8 + FW + 12;
  localparam logic [DWW-1:0] DW_RST = {1'b0, 4'd8, 5'd0, 8'd128, {FW{1'b0}}, 12'd0};
  logic [DWW-1:0] dw_p;
  logic           dw_v;
  // its FCLK side keeps its handshake through the watchdog's domain reset
  // (rst_fg_n), as the tag does: a reset source would send its word again and
  // turn the tag at PSC
  xing_word #(.W(DWW), .RST_VAL(DW_RST)) u_x_code (
    .s_clk(fclk), .s_rst_n(rst_fg_n), .s_load(code_load), .s_data({mtag, band, vern, w_f, p_f}),
    .s_busy(code_busy), .s_taken(xload),
    .d_clk(psc), .d_rst_n(rst_p_n), .d_valid(dw_v), .d_data(dw_p));

  // ================================================================ PSC
  logic [FW-1:0] frac;
  dco_code #(.F(FW)) u_code (
    .clk(psc), .rst_n(rst_p_n), .word_valid(dw_v),
    .band(dw_p[DWW-2 -: 4]), .vern(dw_p[DWW-6 -: 5]), .w(dw_p[DWW-11 -: 8+FW]), .p(dw_p[11:0]),
    .tag(dw_p[DWW-1]), .tag_q(tag_p),
    .band_t(band_t), .band_v(band_v), .fine_t(fine_t), .fine_b(fine_b), .prop(prop), .frac(frac));

  dsm #(.F(FW)) u_dsm (.clk(psc), .rst_n(rst_p_n), .frac(frac), .dith(dith));

  logic           ca_load, cb_load;
  logic [CWA-1:0] ca_p;
  logic [CWB-1:0] cb_p;
  psc_count #(.WA(CWA), .WB(CWB)) u_cnt (
    .clk(psc), .rst_n(rst_p_n), .bnd_a_tgl(bnd_a_tgl), .bnd_b_tgl(bnd_b_tgl),
    .cnt_a_load(ca_load), .cnt_a(ca_p), .cnt_b_load(cb_load), .cnt_b(cb_p));

  logic caf_busy_unused, caf_tk_unused;
  xing_word #(.W(CWA)) u_x_caf (
    .s_clk(psc), .s_rst_n(rst_p_n), .s_load(ca_load), .s_data(ca_p),
    .s_busy(caf_busy_unused), .s_taken(caf_tk_unused),
    .d_clk(fclk), .d_rst_n(rst_f_n), .d_valid(res_fp_v), .d_data(res_fp));

  xing_word #(.W(CWA)) u_x_ca (
    .s_clk(psc), .s_rst_n(rst_p_n), .s_load(ca_load), .s_data(ca_p),
    .s_busy(ca_busy_unused), .s_taken(ca_tk_unused),
    .d_clk(ref_clk), .d_rst_n(rst_ref_n), .d_valid(cnt_a_v), .d_data(cnt_a_r));

  xing_word #(.W(CWB)) u_x_cb (
    .s_clk(psc), .s_rst_n(rst_p_n), .s_load(cb_load), .s_data(cb_p),
    .s_busy(cb_busy_unused), .s_taken(cb_tk_unused),
    .d_clk(ref_clk), .d_rst_n(rst_ref_n), .d_valid(cnt_b_v), .d_data(cnt_b_r));
endmodule
