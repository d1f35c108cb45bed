// SECAL model: the bang-bang detector (tri-state PFD, arbiter with output latch,
// retimer), from the detector measurement.
//   PFD: UP rises on REF, DN on FCLK; both high -> both cleared RST_NS later;
//        RSTB low clears and holds (standby).
//   Arbiter: a decision for each pair of edges, ARB_NS after the first of them:
//        dt = t_DN - t_UP (FB late > 0);  UP wins if dt > offset_ps, DN if
//        dt < offset_ps; inside |dt - offset_ps| < meta_ps/2 the winner is drawn
//        at random (seeded); an edge whose partner has not come by then loses.
//        The latch holds BBUP (BBDN = !BBUP) until the opposite decision.
//   Retimer: UP and DN rises are stretched to the next FCLK fall; there
//        RUP <= stretched UP & BBUP, RDN <= stretched DN & !BBUP, SGN <= BBUP,
//        each held one FCLK cycle.
// offset_ps and meta_ps come from +det_offset_ps= and +det_meta_ps= (0 by default).
`timescale 1ns/1ps
module secal_det #(
  parameter real RST_NS = 0.30,      // PFD reset delay: least UP/DN width
  parameter real ARB_NS = 0.10       // arbiter decision to latch
) (
  input  logic ref_clk,
  input  logic fclk,
  input  logic rstb,
  output logic bbup,
  output logic rup,
  output logic rdn,
  output logic sgn
);
  // $realtime read through a variable: Verilator 5.046 evaluates
  // 1.0e3*$realtime in integer time units (1000 for 1.235 ns).
  function automatic real now();
    real t;
    t = $realtime;
    return t;
  endfunction
  `include "secal_rng.svh"

  real offset_ps = 0.0;
  real meta_ps   = 0.0;
  real arb_ns;
  logic up = 1'b0, dn = 1'b0;
  logic up_s = 1'b0, dn_s = 1'b0;    // stretched (edge detectors)
  real  t_up, t_dn;
  int   decisions = 0, random_decisions = 0;

  initial begin
    longint unsigned seed;
    void'($value$plusargs("det_offset_ps=%f", offset_ps));
    void'($value$plusargs("det_meta_ps=%f", meta_ps));
    seed = 64'd1;
    void'($value$plusargs("seed=%d", seed));
    rng_s = seed * 64'd7919 + 64'd3;
    arb_ns = ARB_NS;
    // the decision must wait for any partner edge that could still win
    if (arb_ns < 1.0e-3 * ((offset_ps < 0 ? -offset_ps : offset_ps) + 0.5 * meta_ps) + 0.005)
      arb_ns = 1.0e-3 * ((offset_ps < 0 ? -offset_ps : offset_ps) + 0.5 * meta_ps) + 0.005;
    bbup = 1'b0;
    rup = 1'b0;
    rdn = 1'b0;
    sgn = 1'b0;
  end

  // Tri-state PFD.
  always @(posedge ref_clk) if (rstb === 1'b1 && !up) begin
    up = 1'b1;
    t_up = now();
    up_s = 1'b1;
  end
  always @(posedge fclk) if (rstb === 1'b1 && !dn) begin
    dn = 1'b1;
    t_dn = now();
    dn_s = 1'b1;
  end
  always @(negedge rstb) begin
    up = 1'b0;
    dn = 1'b0;
    up_s = 1'b0;
    dn_s = 1'b0;
  end
  always @(posedge up or posedge dn) begin
    wait (up && dn || !rstb);
    if (rstb) begin
      #(RST_NS);
      up = 1'b0;
      dn = 1'b0;
    end
  end

  // Arbiter and output latch.
  always begin
    real dt, half;
    logic win;
    @(posedge (up | dn));
    #(arb_ns);
    if (rstb === 1'b1) begin
      if (up && dn) begin
        dt = 1.0e3 * (t_dn - t_up);            // ps
        half = 0.5 * meta_ps;
        if (dt - offset_ps > half)       win = 1'b1;
        else if (dt - offset_ps < -half) win = 1'b0;
        else begin
          win = (rng_uniform() < 0.5);
          random_decisions++;
        end
      end else win = up;
      bbup = win;
      decisions++;
    end
  end

  // Retimer: sampled on FCLK's falling edge.
  always @(negedge fclk) begin
    rup <= up_s & bbup;
    rdn <= dn_s & !bbup;
    sgn <= bbup;
    up_s = 1'b0;                       // the edge detectors clear at the sample
    dn_s = 1'b0;
  end
endmodule
