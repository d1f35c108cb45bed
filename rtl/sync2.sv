`timescale 1ns/1ps
// sync2: two-flop synchroniser for levels that cross into clk's domain.
// Each bit is synchronised on its own: use it only for single-bit levels or
// for bits whose mutual order does not matter. Words cross by xing_word.
module sync2 #(
  parameter int         W       = 1,
  parameter logic [W-1:0] RST_VAL = '0   // value held in reset
) (
  input  logic         clk,
  input  logic         rst_n,            // asynchronous, active low
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] meta;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= RST_VAL;
      q    <= RST_VAL;
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule
