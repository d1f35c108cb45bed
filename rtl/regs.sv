`timescale 1ns/1ps
// regs: host port and register block, in REF (FCLK does not run in reset and
// standby; the host must still reach N, standby and the flags).
// APB-like: a write takes effect on the REF edge with psel & penable & pwrite;
// prdata is combinational from paddr. Map: docs/registers.md.
// N (R11): a write of N while the sequencer runs restarts it: restart is held
// until seq reports it is in restart (or T_NR cycles pass: FCLK stopped), then
// N changes, then restart is released and the search starts again. A write
// while the host already holds restart takes effect at once.
module regs #(
  parameter int         T_NR     = 32,
  parameter logic [3:0] A_SH     = 4'd4,   // alpha 2^-4
  parameter logic [4:0] B_SH     = 5'd14,  // beta 2^-14
  parameter logic [3:0] S_SH     = 4'd9,   // U = 2^9 LSB
  parameter logic [3:0] G1_SH    = 4'd3,   // gamma1
  parameter logic [3:0] G2_SH    = 4'd4,   // gamma2
  parameter logic [3:0] GMIN_SH  = 4'd10,  // g_min 2^-10
  parameter logic [3:0] GW_SH    = 4'd0,   // wake gain 1
  parameter logic [3:0] LK_SH    = 4'd5,   // lock at |y| <= 2^-5
  parameter logic [3:0] UL_SH    = 4'd2,   // loss at |y| > 2^-2 for 8 cycles; the gain flag
  parameter logic [4:0] LK_CNT   = 5'd16,  // for 16 cycles
  parameter logic [5:0] LR16     = 6'd44,  // loss: a run of 44 equal signs (model: <= 40 healthy)
  parameter logic [2:0] LR_SL    = 3'd0,   // none more at small N (the noise's runs do not grow)
  parameter logic [3:0] VRES     = 4'd3    // vernier swap residual 3/128: the drawn ring's tt rho 0.977 (0.984 at band 8, 0.970 at 13)
) (
  input  logic        clk,             // REF
  input  logic        rst_n,
  input  logic [3:0]  paddr,
  input  logic        psel, penable, pwrite,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  // control
  output logic        ctrl_stby, ctrl_open,
  output logic        restart,         // to seq: host restart or write of N
  output logic        n_write,         // pulse: N written
  output logic [4:0]  n,
  input  logic        seq_in_restart,  // synchronised
  // configuration
  output logic [3:0]  a_sh, s_sh, g1_sh, g2_sh, gmin_sh, gw_sh, lk_sh, ul_sh, f_th,
  output logic [4:0]  b_sh, lk_cnt,
  output logic [5:0]  lr16,
  output logic [2:0]  lr_sl,
  output logic [9:0]  p_th,
  output logic [3:0]  vres,            // the vernier's swap residual, 1 - rho, in 1/128 of a band
  // code preset (F20): written to FINE's address while the sequencer is held
  // in restart; sets codes valid, so that a wake pulls in on these codes
  output logic        preset_wr,       // pulse
  output logic [3:0]  pre_band,
  output logic [7:0]  pre_fine,
  // status
  input  logic [15:0] status, fine_word, gain, cnt_word, search_word, bstep_word, phase_word,
  // flags: set pulses
  input  logic [7:0]  flag_set,
  output logic        irq
);
  logic [15:0] ctrl, filt, algc_r, lock_r, mon_r, monp_r, irqen;
  logic [7:0]  flags;
  logic [4:0]  n_pend;
  logic [1:0]  nr_st;
  logic [5:0]  nr_cnt;
  logic        nrst;

  wire wr = psel & penable & pwrite;

  assign ctrl_stby = ctrl[0];
  assign ctrl_open = ctrl[2];
  assign restart   = ctrl[1] | nrst;
  assign a_sh    = filt[3:0];
  assign b_sh    = filt[8:4];
  assign s_sh    = filt[12:9];
  assign g1_sh   = algc_r[3:0];
  assign g2_sh   = algc_r[7:4];
  assign gmin_sh = algc_r[11:8];
  assign gw_sh   = algc_r[15:12];
  assign lk_sh   = lock_r[3:0];
  assign ul_sh   = lock_r[7:4];
  assign lk_cnt  = lock_r[12:8];
  assign lr_sl   = lock_r[15:13];
  assign f_th    = mon_r[3:0];
  assign lr16    = mon_r[13:8];
  assign vres    = mon_r[7:4];
  assign p_th    = monp_r[9:0];
  assign irq     = |(flags & irqen[7:0]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctrl   <= 16'h0000;
      n      <= 5'd16;
      filt   <= {3'd0, S_SH, B_SH, A_SH};
      algc_r <= {GW_SH, GMIN_SH, G2_SH, G1_SH};
      lock_r <= {LR_SL, LK_CNT, UL_SH, LK_SH};
      mon_r  <= {2'd0, LR16, VRES, 4'd2};           // loss run at N = 16; the swap's residual;
                                                    // |count-32N| >= 2
      monp_r <= 16'd128;                            // |RUP-RDN| >= 128 in 256 cycles
      irqen  <= 16'h0000;
      flags  <= '0;
      preset_wr <= 1'b0; pre_band <= 4'd8; pre_fine <= 8'd128;
      n_pend <= 5'd16; nr_st <= 2'd0; nr_cnt <= '0; nrst <= 1'b0; n_write <= 1'b0;
    end else begin
      n_write <= 1'b0;
      preset_wr <= 1'b0;
      flags   <= flags | flag_set;
      if (wr) case (paddr)
        4'h0: ctrl   <= {13'd0, pwdata[2:0]};
        4'h1: begin
                n_pend  <= pwdata[4:0];
                n_write <= 1'b1;
                if (ctrl[1]) n <= pwdata[4:0];
                else begin nrst <= 1'b1; nr_st <= 2'd1; nr_cnt <= '0; end
              end
        4'h2: filt   <= {3'd0, pwdata[12:0]};
        4'h3: algc_r <= pwdata;
        4'h4: lock_r <= pwdata;
        4'h5: mon_r  <= {2'd0, pwdata[13:8], pwdata[7:0]};
        4'h6: monp_r <= {6'd0, pwdata[9:0]};
        4'h7: irqen  <= {8'd0, pwdata[7:0]};
        4'h9: flags  <= (flags & ~pwdata[7:0]) | flag_set;   // write 1 to clear
        4'hA: if (ctrl[1]) begin                              // code preset, in restart only
                pre_band <= pwdata[11:8]; pre_fine <= pwdata[7:0]; preset_wr <= 1'b1;
              end
        default: ;
      endcase
      // restart around a write of N
      case (nr_st)
        2'd1: if (seq_in_restart || nr_cnt == 6'(T_NR)) begin
                n <= n_pend; nr_st <= 2'd2; nr_cnt <= '0;
              end else nr_cnt <= nr_cnt + 1'b1;
        2'd2: if (nr_cnt == 6'd3) begin nrst <= 1'b0; nr_st <= 2'd0; end
              else nr_cnt <= nr_cnt + 1'b1;
        default: ;
      endcase
    end

  always_comb
    case (paddr)
      4'h0: prdata = ctrl;
      4'h1: prdata = {11'd0, n};
      4'h2: prdata = filt;
      4'h3: prdata = algc_r;
      4'h4: prdata = lock_r;
      4'h5: prdata = mon_r;
      4'h6: prdata = monp_r;
      4'h7: prdata = irqen;
      4'h8: prdata = status;
      4'h9: prdata = {8'd0, flags};
      4'hA: prdata = fine_word;
      4'hB: prdata = gain;
      4'hC: prdata = cnt_word;
      4'hD: prdata = search_word;
      4'hE: prdata = bstep_word;
      4'hF: prdata = phase_word;
      default: prdata = 16'h0000;
    endcase
endmodule
