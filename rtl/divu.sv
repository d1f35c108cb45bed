`timescale 1ns/1ps
// divu: unsigned restoring divider, two quotient bits a cycle (QW/2 cycles),
// for the band search's false position on FCLK (a handful of divisions per
// search: no need for a fast array). q = min(floor(num/den), 2^QW - 1);
// den = 0 gives the saturated quotient.
module divu #(
  parameter int NW = 32,
  parameter int DW = 20,
  parameter int QW = 14                 // even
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
  logic [RW-1:0] rem, dsh, r1, d1, r2;
  logic [QW-1:0] qq;
  logic          q1, q2;
  logic [$clog2(QW+1)-1:0] left;

  always_comb begin
    q1 = rem >= dsh;
    r1 = q1 ? rem - dsh : rem;
    d1 = dsh >> 1;
    q2 = r1 >= d1;
    r2 = q2 ? r1 - d1 : r1;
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
          left <= ($clog2(QW+1))'(QW);
          busy <= 1'b1;
        end
      end else if (busy) begin
        rem  <= r2;
        dsh  <= d1 >> 1;
        qq   <= {qq[QW-3:0], q1, q2};
        left <= left - ($clog2(QW+1))'(2);
        if (left == ($clog2(QW+1))'(2)) begin
          busy <= 1'b0; done <= 1'b1; q <= {qq[QW-3:0], q1, q2};
        end
      end
    end
endmodule
