`timescale 1ns/1ps
// The loop logic as the whole transistor loop co-simulates it (d_cosim, Icarus): the real
// `secal_logic` with its host port idle, so N, the gains and the thresholds keep their reset
// values (N = 16). Inputs and outputs are in the order that benches/loop.sp wires them.
// It also writes loop_logic.txt in the run folder: on every FCLK rise, the time (ns), the ALGC
// gain word g (32768 = 1), the band and the fine code and the PROP word, and the lock pin, so that
// the bench can print the settled gain word without a pin for it.
module loop_cosim #(
  // A warm start (benches/secal.py loop --preset, a design-time run; the sign-off bench never sets
  // it): after rst_n rises the host port holds the sequencer in restart, writes the code preset
  // (FINE register, band and fine) and releases restart once the ring has run 24 REF cycles, so
  // the loop pulls in on the preset without a search (design review F20; architecture, benches:
  // a warm run beside the cold start). -1: the host port stays idle (a cold start).
  parameter int PRESET_BAND = -1,
  parameter int PRESET_FINE = 128
) (
  input  logic        ref_clk, fclk, psc, sgn, rup, rdn, rst_n, stby,
  output logic        lock, irq, dcr_en, run, psc_rstb, pfd_rstb, sync,
  output logic [4:0]  n,
  output logic [14:0] band_t,
  output logic [15:0] band_v,
  output logic [14:0] fine_t,
  output logic [3:0]  fine_b,
  output logic        dith,
  output logic [11:0] prop
);
  logic [15:0] prdata;
  logic [3:0]  paddr = 4'd0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [15:0] pwdata = 16'd0;

  // one host write: set up on a REF fall, access on the next; the register takes it on the REF
  // rise that sees psel, penable and pwrite
  task automatic host_write(input logic [3:0] a, input logic [15:0] d);
    @(negedge ref_clk);
    paddr = a; pwdata = d; pwrite = 1'b1; psel = 1'b1; penable = 1'b0;
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  initial
    if (PRESET_BAND >= 0) begin
      @(posedge rst_n);
      host_write(4'h0, 16'h0002);                                   // CTRL: restart held
      host_write(4'hA, 16'(PRESET_BAND * 256 + PRESET_FINE));       // FINE: the code preset
      repeat (24) @(posedge ref_clk);                               // the ring runs in restart
      host_write(4'h0, 16'h0000);                                   // restart released: pull-in
    end

  // Started in lock (benches/transistor_run.py): every register of the logic is set at time zero
  // from a snapshot, with no reset and no host write. rst_n is tied high so that the pin's first
  // value from the bridge can never reach the logic as a reset edge. d_cosim gives every output
  // as 0 until its first output event (its delay after time zero), so each output leaves the
  // wrapper inverted where its preset value is 1 (OUT_MASK) and the deck's bridge for that pin
  // inverts it back: the pins hold their preset values from the operating point on.
`ifdef SECAL_PRESET
  initial begin
`include "preset.svh"
  end
`include "preset_mask.svh"
  wire rst_l = 1'b1;
`else
  localparam logic [74:0] OUT_MASK = '0;
  wire rst_l = rst_n;
`endif

  logic        lock_l, irq_l, dcr_en_l, run_l, psc_rstb_l, pfd_rstb_l, sync_l, dith_l;
  logic [4:0]  n_l;
  logic [14:0] band_t_l, fine_t_l;
  logic [15:0] band_v_l;
  logic [3:0]  fine_b_l;
  logic [11:0] prop_l;
  wire  [74:0] out_l = {lock_l, irq_l, dcr_en_l, run_l, psc_rstb_l, pfd_rstb_l, sync_l, n_l,
                        band_t_l, band_v_l, fine_t_l, fine_b_l, dith_l, prop_l};
  assign {lock, irq, dcr_en, run, psc_rstb, pfd_rstb, sync, n, band_t, band_v, fine_t, fine_b,
          dith, prop} = out_l ^ OUT_MASK;

`ifdef SECAL_PRESET
  initial #0.5 if (out_l !== OUT_MASK)
    $display("Error: the logic's outputs after the preset are %b, the pins started at %b", out_l,
             OUT_MASK);
`endif

  secal_logic u_logic (
    .ref_clk(ref_clk), .fclk(fclk), .psc(psc), .sgn(sgn), .rup(rup), .rdn(rdn),
    .rst_n(rst_l), .stby(stby),
    .paddr(paddr), .psel(psel), .penable(penable), .pwrite(pwrite), .pwdata(pwdata),
    .prdata(prdata),
    .lock(lock_l), .irq(irq_l), .dcr_en(dcr_en_l), .run(run_l), .psc_rstb(psc_rstb_l),
    .pfd_rstb(pfd_rstb_l), .sync(sync_l), .n(n_l), .band_t(band_t_l), .band_v(band_v_l),
    .fine_t(fine_t_l), .fine_b(fine_b_l), .dith(dith_l), .prop(prop_l)
  );

  // the bench's record of the logic's state (read by benches/secal.py, never by the logic)
  integer fd;
  initial fd = $fopen("loop_logic.txt", "w");
  always @(posedge fclk)
    if (fd != 0) begin
      $fdisplay(fd, "%0.3f %0d %0d %0d %0d %0d", $realtime, u_logic.g, $countones(band_t_l),
                16 * $countones(fine_t_l) + fine_b_l, prop_l, lock_l);
      $fflush(fd);
    end

  // the sign checks' record (benches/transistor_run.py): on every FCLK rise, the values just
  // before it of the sign the logic takes, the integrator and what else may write it
  integer ft;
  initial ft = $fopen("loop_trace.txt", "w");
  always @(posedge fclk)
    if (ft != 0) begin
      $fdisplay(ft, "%0.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, sgn,
                rup, rdn, lock_l, u_logic.g, u_logic.u_pi.ii, u_logic.int_en, u_logic.pi_load,
                u_logic.pi_adj, u_logic.pi_hold, u_logic.xfer_done, prop_l,
                16 * $countones(fine_t_l) + fine_b_l, dith_l);
      $fflush(ft);
    end
endmodule
