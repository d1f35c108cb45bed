// SECAL model: the TSPC /8 prescaler.
//   RSTB low: cleared and held, PSC low. After RSTB rises, PSC rises on the 4th CK
//   rise, then toggles every 4 CK rises (PSC = CK/8 at 50 % duty).
//   TPD_NS: CK to PSC delay.
`timescale 1ns/1ps
module secal_psc #(
  parameter real TPD_NS = 0.12
) (
  input  logic ck,
  input  logic rstb,
  output logic psc
);
  logic [2:0] c = 3'd0;
  logic q = 1'b0;

  always @(posedge ck or negedge rstb) begin
    if (!rstb) begin
      c <= 3'd0;
      q <= 1'b0;
    end else begin
      c <= c + 3'd1;
      if (c == 3'd3) q <= 1'b1;
      if (c == 3'd7) q <= 1'b0;
    end
  end

  always @(q) psc <= #(TPD_NS) q;

  initial psc = 1'b0;
endmodule
