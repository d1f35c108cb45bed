`timescale 1ns/1ps
// dsm: first-order delta-sigma modulator of the filter word's fraction, on
// PSC (CK/8). DITH drives the one-unit DCR leg, so the mean code is
// W integer + fraction. First order: its error is a one-LSB sawtooth whose
// period is short against the loop (PSC runs N/8 times REF), well inside
// the 8 K_T peak-to-peak of the budget.
module dsm #(
  parameter int F = 16                 // fraction bits of W
) (
  input  logic         clk,            // PSC
  input  logic         rst_n,
  input  logic [F-1:0] frac,           // fraction of W - P/32, registered in dco_code
  output logic         dith            // carry: one unit leg
);
  logic [F-1:0] acc;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {dith, acc} <= '0;
    else        {dith, acc} <= {1'b0, acc} + {1'b0, frac};
endmodule
