`timescale 1ns/1ps
// xing_word: toggle-and-hold crossing of a whole word from s_clk to d_clk.
// The source holds the word and toggles req; the destination sees req through
// a two-flop synchroniser, takes the (stable) word and returns the toggle as
// ack, which the source sees through its own synchroniser. The source loads a
// new word only when the previous one was acknowledged (s_busy low), so no
// word is ever taken half-changed; a word offered while busy is skipped (the
// caller offers it again), which only adds latency.
// Round trip: about 2-3 destination plus 2-3 source cycles.
module xing_word #(
  parameter int         W       = 8,
  parameter logic [W-1:0] RST_VAL = '0
) (
  input  logic         s_clk,
  input  logic         s_rst_n,
  input  logic         s_load,    // offer s_data (taken if !s_busy)
  input  logic [W-1:0] s_data,
  output logic         s_busy,    // a word is in flight
  output logic         s_taken,   // s_load accepted this cycle
  input  logic         d_clk,
  input  logic         d_rst_n,
  output logic         d_valid,   // one d_clk pulse with a new d_data
  output logic [W-1:0] d_data
);
  logic [W-1:0] hold;
  logic         req, ack, req_d, ack_s;

  // source side
  sync2 u_ack (.clk(s_clk), .rst_n(s_rst_n), .d(ack), .q(ack_s));
  assign s_busy  = req ^ ack_s;
  assign s_taken = s_load & ~s_busy;
  always_ff @(posedge s_clk or negedge s_rst_n)
    if (!s_rst_n) begin
      hold <= RST_VAL;
      req  <= 1'b0;
    end else if (s_taken) begin
      hold <= s_data;
      req  <= ~req;
    end

  // destination side
  sync2 u_req (.clk(d_clk), .rst_n(d_rst_n), .d(req), .q(req_d));
  always_ff @(posedge d_clk or negedge d_rst_n)
    if (!d_rst_n) begin
      ack     <= 1'b0;
      d_valid <= 1'b0;
      d_data  <= RST_VAL;
    end else begin
      ack     <= req_d;
      d_valid <= req_d ^ ack;
      if (req_d ^ ack) d_data <= hold;
    end
endmodule
