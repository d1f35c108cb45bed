`timescale 1ns/1ps
// dco_code: the filter word to the DCR legs and the band capacitors, on PSC.
// The word {band, v, W, P} arrives whole (one xing_word from FCLK); every output
// is a flop on PSC, so all DCR inputs change on one PSC edge (R4).
//   W: 8.16 fine code (integer to the legs, fraction to dsm)
//   P: proportional word, 12 legs, leg k = 2^(k-4) units, conducts only while BBUP:
//      u = F + DITH + BBUP*P/16. W - P/32 is sent, so the step is +-P/32
//      about W (symmetric), as docs/design.md fixes.
// tag_q is the search tag of the word on the legs: it changes on the PSC edge
// that applies a code to be counted, and REF starts that window on seeing it
// (F15: the window starts on the PSC domain's acknowledgement of the code).
//   v: the vernier, 0..16, to BAND_V as a thermometer (BAND_V[j] high takes
//      sub-unit j off): a band move while locked changes band, v and W on one
//      PSC edge (F19).
// Reset code: band 8, v = 0, F = 128, P = 0.
module dco_code #(
  parameter int F = 16                    // fraction bits of W
) (
  input  logic          clk,              // PSC
  input  logic          rst_n,
  input  logic          word_valid,       // new word this cycle (from xing_word)
  input  logic [3:0]    band,
  input  logic [4:0]    vern,             // vernier v, 0..16
  input  logic [8+F-1:0] w,               // 8.F fine code
  input  logic [11:0]   p,
  input  logic          tag,              // search tag: toggles with each code to be counted
  output logic          tag_q,            // the tag of the word on the legs (to REF: a window may start)
  output logic [14:0]   band_t,
  output logic [15:0]   band_v,
  output logic [14:0]   fine_t,
  output logic [3:0]    fine_b,
  output logic [11:0]   prop,
  output logic [F-1:0]  frac              // to dsm
);
  // W - P/32 in 8.F units; P/32 = P << (F-5). Saturate at 0.
  logic signed [8+F+1:0] weff;
  logic [7:0]            fi;
  logic [F-1:0]          fr;
  always_comb begin
    weff = $signed({2'b00, w}) - $signed({3'b0, p, {(F-5){1'b0}}});
    if (weff < 0) begin
      fi = 8'd0;
      fr = '0;
    end else begin
      fi = weff[8+F-1:F];
      fr = weff[F-1:0];
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_t <= 15'h00ff;                 // band 8
      band_v <= 16'h0000;                 // v = 0: every sub-unit on
      fine_t <= 15'h00ff;                 // F = 128: eight thermometer legs
      fine_b <= 4'd0;
      prop   <= 12'd0;
      frac   <= '0;
      tag_q  <= 1'b0;
    end else if (word_valid) begin
      tag_q  <= tag;
      for (int i = 0; i < 15; i++) begin
        band_t[i] <= (band > 4'(i));
        fine_t[i] <= (fi[7:4] > 4'(i));
      end
      // band 15 is every capacitor off: the ring's 14 band units (band_t[13:0]) and the
      // vernier's 16 sub-units; band_t[14] reaches no ring pin
      for (int j = 0; j < 16; j++) band_v[j] <= (band == 4'd15) || (vern > 5'(j));
      fine_b <= fi[3:0];
      prop   <= p;
      frac   <= fr;
    end
endmodule
