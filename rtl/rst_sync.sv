`timescale 1ns/1ps
// rst_sync: reset synchroniser. Asserts asynchronously with rst_n, releases
// on the second rising edge of clk, so every flop of the domain leaves reset
// in the same cycle. A domain whose clock is stopped stays in reset until its
// clock runs (FCLK and PSC do not run in reset and standby).
module rst_sync (
  input  logic clk,
  input  logic rst_n,      // asynchronous, active low
  output logic rst_n_out   // synchronised release
);
  logic r1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      r1        <= 1'b0;
      rst_n_out <= 1'b0;
    end else begin
      r1        <= 1'b1;
      rst_n_out <= r1;
    end
endmodule
