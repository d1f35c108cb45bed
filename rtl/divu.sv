`timescale 1ns/1ps
// divu: unsigned restoring divider, QB quotient bits a cycle (QW/QB cycles),
// for the band search's false position on FCLK. The search waits for its
// divisions between two windows (F15: windows back to back), so it takes
// four bits a cycle (four cycles for 16 bits); QB = 2 is the small form.
// q = min(floor(num/den), 2^QW - 1); den = 0 gives the saturated quotient.
module divu #(
  parameter int NW = 32,
  parameter int DW = 20,
  parameter int QW = 14,                // a multiple of QB
  parameter int QB = 2                  // quotient bits a cycle
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [NW-1:0] num,
  input  logic [DW-1:0] den,
  output logic          busy,
  output logic          done,           // pulse, q valid from then on
  output logic [QW-1:0] q
);
  localparam int RW = (NW > DW + QW) ? NW : DW + QW;
  localparam int CW = $clog2(QW + 1);
  logic [RW-1:0] rem, dsh, rn, dn;
  logic [QW-1:0] qq;
  logic [QB-1:0] qb;
  logic [CW-1:0] left;

  // QB restoring steps in cascade: the divisor shifted down one place a step
  always_comb begin
    rn = rem;
    dn = dsh;
    for (int i = QB - 1; i >= 0; i--) begin
      qb[i] = rn >= dn;
      if (qb[i]) rn = rn - dn;
      dn = dn >> 1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rem <= '0; dsh <= '0; qq <= '0; q <= '0; left <= '0; busy <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        if (den == '0 || RW'(num) >= (RW'(den) << QW)) begin
          q <= '1; done <= 1'b1; busy <= 1'b0;
        end else begin
          rem  <= RW'(num);
          dsh  <= RW'(den) << (QW - 1);
          qq   <= '0;
          left <= CW'(QW);
          busy <= 1'b1;
        end
      end else if (busy) begin
        rem  <= rn;
        dsh  <= dn;
        qq   <= (qq << QB) | QW'(qb);
        left <= left - CW'(QB);
        if (left == CW'(QB)) begin
          busy <= 1'b0; done <= 1'b1; q <= (qq << QB) | QW'(qb);
        end
      end
    end
endmodule
