`timescale 1ns/1ps
// psc_count: counts PSC edges between window boundaries set in REF (windows).
// Two channels: A, the 64-REF-cycle search window; B, the 256-REF-cycle
// monitor window. REF toggles a boundary bit; PSC sees it through a two-flop
// synchroniser, so both ends of a window are delayed by the same two PSC
// edges and the count is the true one +-1 (a boundary near a PSC edge only
// moves by a fraction of an edge). Channel A: REF toggles its boundary in
// pairs from reset (a start, then an end), so a rising edge of the level
// opens a window and a falling one closes it; only the count of a whole
// window (start to end) is offered, to REF and straight to FCLK (F15: the
// search gets its count without the detour through REF). Channel B: at
// each boundary the count since the last one is offered to REF.
module psc_count #(
  parameter int WA = 9,                 // 64 x 150 MHz / 50 MHz = 192 < 512
  parameter int WB = 11                 // 256 x 150 / 50 = 768 < 2048
) (
  input  logic          clk,            // PSC
  input  logic          rst_n,
  input  logic          bnd_a_tgl,      // REF: toggles at each search-window boundary
  input  logic          bnd_b_tgl,      // REF: toggles at each monitor-window boundary
  output logic          cnt_a_load,     // one PSC pulse: cnt_a holds a new count
  output logic [WA-1:0] cnt_a,
  output logic          cnt_b_load,
  output logic [WB-1:0] cnt_b
);
  logic [1:0] bs, bs_d;
  logic [WA-1:0] ca;
  logic [WB-1:0] cb;
  sync2 #(.W(2)) u_sync (.clk(clk), .rst_n(rst_n), .d({bnd_b_tgl, bnd_a_tgl}), .q(bs));

  wire edge_a = bs[0] ^ bs_d[0];
  wire end_a  = bs_d[0] & ~bs[0];               // the window's end
  wire edge_b = bs[1] ^ bs_d[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bs_d <= '0;
      ca <= '0; cb <= '0;
      cnt_a <= '0; cnt_b <= '0;
      cnt_a_load <= 1'b0; cnt_b_load <= 1'b0;
    end else begin
      bs_d <= bs;
      cnt_a_load <= end_a;
      cnt_b_load <= edge_b;
      // count = edges in (previous boundary edge, this boundary edge]
      if (edge_a) begin
        if (end_a) cnt_a <= (&ca) ? ca : ca + 1'b1;
        ca    <= '0;
      end else if (!(&ca)) ca <= ca + 1'b1;     // saturate, never wrap
      if (edge_b) begin
        cnt_b <= (&cb) ? cb : cb + 1'b1;
        cb    <= '0;
      end else if (!(&cb)) cb <= cb + 1'b1;
    end
endmodule
