`timescale 1ns/1ps
// The loop logic as the whole transistor loop co-simulates it (d_cosim, Icarus): the real
// `secal_logic` with its host port idle, so N, the gains and the thresholds keep their reset
// values (N = 16). Inputs and outputs are in the order that benches/loop.sp wires them.
// It also writes loop_logic.txt in the run folder: on every FCLK rise, the time (ns), the ALGC
// gain word g (32768 = 1), the band and the fine code and the PROP word, and the lock pin, so that
// the bench can print the settled gain word without a pin for it.
module loop_cosim (
  input  logic        ref_clk, fclk, psc, sgn, rup, rdn, rst_n, stby,
  output logic        lock, irq, dcr_en, run, psc_rstb, pfd_rstb, sync,
  output logic [4:0]  n,
  output logic [14:0] band_t,
  output logic [14:0] fine_t,
  output logic [3:0]  fine_b,
  output logic        dith,
  output logic [9:0]  prop
);
  logic [15:0] prdata;
  secal_logic u_logic (
    .ref_clk(ref_clk), .fclk(fclk), .psc(psc), .sgn(sgn), .rup(rup), .rdn(rdn),
    .rst_n(rst_n), .stby(stby),
    .paddr(4'd0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .pwdata(16'd0), .prdata(prdata),
    .lock(lock), .irq(irq), .dcr_en(dcr_en), .run(run), .psc_rstb(psc_rstb),
    .pfd_rstb(pfd_rstb), .sync(sync), .n(n), .band_t(band_t), .fine_t(fine_t),
    .fine_b(fine_b), .dith(dith), .prop(prop)
  );

  // the bench's record of the logic's state (read by benches/secal.py, never by the logic)
  integer fd;
  initial fd = $fopen("loop_logic.txt", "w");
  always @(posedge fclk)
    if (fd != 0) begin
      $fdisplay(fd, "%0.3f %0d %0d %0d %0d %0d", $realtime, u_logic.g, $countones(band_t),
                16 * $countones(fine_t) + fine_b, prop, lock);
      $fflush(fd);
    end
endmodule
