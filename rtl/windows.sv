`timescale 1ns/1ps
// windows: the 64- and 256-REF-cycle gates, in REF.
// Search (channel A), on request from band_search: wait SETTLE cycles (the new
// code reaches the DCR first: it left FCLK when the request did), toggle the
// start boundary, 64 cycles later the end boundary; the next count PSC
// returns is the result, handed to FCLK. No count within TO cycles: the
// result is 0 with `stale` (the ring or the prescaler is not running).
// `abort` (the search is not running: a restart cut it) drops a window: before
// its start boundary it never starts; after it, the end boundary is sent at once
// (so PSC's boundary count stays paired) and the count that comes back is
// discarded, never handed to the search that follows.
// Monitor (channel B): while `running`, a boundary at start and then every
// 128 cycles (half a monitor window: monitor adds two halves, so a 256-cycle
// count is compared every 128 cycles); `b_edge` marks each boundary.
module windows #(
  parameter int SETTLE = 2,
  parameter int TO     = 32,
  parameter int WA     = 9
) (
  input  logic          clk,            // REF
  input  logic          rst_n,
  // search channel
  input  logic          meas_req,       // pulse: start a 64-cycle window
  input  logic          abort,          // level: drop the window in flight
  output logic          bnd_a_tgl,
  input  logic          cnt_a_valid,    // count from PSC
  input  logic [WA-1:0] cnt_a,
  output logic          res_valid,      // pulse: result of the requested window
  output logic [WA-1:0] res_cnt,
  output logic          res_stale,      // no count came back
  // monitor channel
  input  logic          running,
  output logic          bnd_b_tgl,
  output logic          b_edge          // pulse at each monitor boundary
);
  typedef enum logic [2:0] {A_IDLE, A_SETTLE, A_RUN, A_WAIT, A_DROP} a_st_t;
  a_st_t    ast;
  logic [6:0] acnt;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ast <= A_IDLE; acnt <= '0; bnd_a_tgl <= 1'b0;
      res_valid <= 1'b0; res_cnt <= '0; res_stale <= 1'b0;
    end else begin
      res_valid <= 1'b0;
      res_stale <= 1'b0;
      case (ast)
        A_IDLE:   if (meas_req && !abort) begin ast <= A_SETTLE; acnt <= '0; end
        A_SETTLE: if (abort) ast <= A_IDLE;
                  else if (acnt >= 7'(SETTLE - 1)) begin
                    bnd_a_tgl <= ~bnd_a_tgl; ast <= A_RUN; acnt <= '0;
                  end else acnt <= acnt + 1'b1;
        A_RUN:    if (abort) begin
                    bnd_a_tgl <= ~bnd_a_tgl; ast <= A_DROP; acnt <= '0;
                  end else if (acnt == 7'd63) begin
                    bnd_a_tgl <= ~bnd_a_tgl; ast <= A_WAIT; acnt <= '0;
                  end else acnt <= acnt + 1'b1;
        A_WAIT:   if (abort) ast <= A_DROP;
                  else if (cnt_a_valid) begin
                    res_valid <= 1'b1; res_cnt <= cnt_a; ast <= A_IDLE;
                  end else if (acnt >= 7'(TO)) begin
                    res_valid <= 1'b1; res_cnt <= '0; res_stale <= 1'b1; ast <= A_IDLE;
                  end else acnt <= acnt + 1'b1;
        A_DROP:   if (cnt_a_valid || acnt >= 7'(TO)) ast <= A_IDLE;
                  else acnt <= acnt + 1'b1;
        default:  ast <= A_IDLE;
      endcase
    end

  // monitor channel: free-running while running
  logic [7:0] bcnt;
  logic       run_d;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bcnt <= '0; run_d <= 1'b0; bnd_b_tgl <= 1'b0; b_edge <= 1'b0;
    end else begin
      run_d  <= running;
      b_edge <= 1'b0;
      if (!running) bcnt <= '0;
      else if ((running && !run_d) || bcnt == 8'd127) begin
        bnd_b_tgl <= ~bnd_b_tgl; b_edge <= 1'b1; bcnt <= '0;
      end else bcnt <= bcnt + 1'b1;
    end
endmodule
