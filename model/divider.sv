// SECAL model: the programmable divider, /10 to /16.
//   SYNC low: held, FCLK low.  After SYNC rises, the N-th CK rise makes the first
//   FCLK rise; then FCLK rises every N CK rises and falls floor(N/2) CK rises after
//   each rise. N is taken at the reload (each FCLK rise, and while held).
//   TPD_NS: CK to FCLK delay of the transistor divider (a constant: it shifts the
//   lock point by TPD at the detector and nothing else).
`timescale 1ns/1ps
module secal_div #(
  parameter real TPD_NS = 0.15
) (
  input  logic       ck,
  input  logic [4:0] n,
  input  logic       sync,
  output logic       fclk
);
  int c  = 0;     // CK rises since the last FCLK rise (or since SYNC rose)
  int nl = 16;    // N in use
  logic q = 1'b0;

  always @(posedge ck or negedge sync) begin
    if (!sync) begin
      c  <= 0;
      nl <= n;
      q  <= 1'b0;
    end else begin
      if (c + 1 == nl) begin
        c  <= 0;
        nl <= n;
        q  <= 1'b1;
      end else begin
        c <= c + 1;
        if (c + 1 == nl / 2) q <= 1'b0;
      end
    end
  end

  always @(q) fclk <= #(TPD_NS) q;

  initial fclk = 1'b0;
endmodule
