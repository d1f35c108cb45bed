`timescale 1ns/1ps
// flow_power_top: the switching activity of the routed logic for its power figure.
//
// The model (model/secal_model.sv: the oscillator, divider, prescaler and detector around the
// real RTL, rtl/) runs its locked scenario "record": cold start, lock, held for +hold_us, then
// +rec_us of recording. Beside the model's own RTL instance, the routed netlist of secal_logic
// (module renamed secal_logic_gl by flow/run.py) takes the very same inputs. Its cells are
// modelled from the kit's typical Liberty (Yosys read_liberty, at run time): the kit's own Verilog
// models build their flip-flops from UDPs, which Verilator evaluates without an edge's
// isolation, so each two-flop synchroniser passed its input in one cycle (design failures: the
// routed netlist's flip-flops in Verilator). Once the model starts recording, locked, the
// netlist's signals are dumped for
// +vcd_us (default 2 us) to +vcd=FILE; OpenROAD reads that file with the scope
// flow_power_top/gl.
//
// The netlist's outputs are compared with the RTL's shortly after each edge of their own
// clock (1 ns after PSC for the DCR word, 5 ns after REF for the rest) from the first lock on; each differing sample
// counts into gl_mismatches, which flow/run.py requires to be 0 (else the activity is not that
// of the design that was simulated).
module flow_power_top;
  secal_model m ();

  logic [15:0] prdata;
  logic        lock, irq, dcr_en, run, psc_rstb, pfd_rstb, sync, dith;
  logic [4:0]  n;
  logic [14:0] band_t, fine_t;
  logic [15:0] band_v;
  logic [3:0]  fine_b;
  logic [11:0] prop;

  secal_logic_gl gl (
    .ref_clk(m.ref_clk), .fclk(m.fclk), .psc(m.psc), .sgn(m.sgn), .rup(m.rup), .rdn(m.rdn),
    .rst_n(m.rst_n), .stby(m.stby),
    .paddr(m.paddr), .psel(m.psel), .penable(m.penable), .pwrite(m.pwrite), .pwdata(m.pwdata),
    .prdata(prdata), .lock(lock), .irq(irq),
    .dcr_en(dcr_en), .run(run), .psc_rstb(psc_rstb), .pfd_rstb(pfd_rstb), .sync(sync),
    .n(n), .band_t(band_t), .band_v(band_v), .fine_t(fine_t), .fine_b(fine_b), .dith(dith), .prop(prop));

  // The model drives rst_n x, then low at 1 ns, for a real falling edge ("FCLK and PSC do not
  // run in reset, so their domains are reset only by the edge"). Verilator has no x: rst_n
  // starts at 0 and the edge is lost, so the RTL's registers and the netlist's would start from
  // whatever time 0 gives each. rst_n is held high from 1 ps to 0.5 ns, so that both see the
  // model's falling edge at 1 ns (after time 0, so that the model's check of N, which runs
  // while rst_n is high, sees no change of N).
  initial begin
    #0.001 force m.rst_n = 1'b1;
    #0.5 release m.rst_n;
  end

  int  gl_mismatches = 0;
  int  gl_samples = 0;
  logic cmp_on = 1'b0;
  always @(posedge m.lock) cmp_on = 1'b1;
  initial if ($test$plusargs("cmp_all")) #100 cmp_on = 1'b1;   // debugging: compare from reset on

  always @(posedge m.psc) if (cmp_on) begin
    #1.0;
    gl_samples++;
    if ({band_t, band_v, fine_t, fine_b, prop, dith} !== {m.band_t, m.band_v, m.fine_t, m.fine_b, m.prop, m.dith}) begin
      if (gl_mismatches < 10)
        $display("gl_mismatch t=%0.3f us DCR word gl %h rtl %h", $realtime * 1.0e-3,
                 {band_t, band_v, fine_t, fine_b, prop, dith}, {m.band_t, m.band_v, m.fine_t, m.fine_b, m.prop, m.dith});
      gl_mismatches++;
    end
  end

  always @(posedge m.ref_clk) if (cmp_on) begin
    #5.0;
    gl_samples++;
    if ({prdata, lock, irq, dcr_en, run, psc_rstb, pfd_rstb, sync, n} !==
        {m.prdata, m.lock, m.irq, m.dcr_en, m.run, m.psc_rstb, m.pfd_rstb, m.sync, m.n}) begin
      if (gl_mismatches < 10)
        $display("gl_mismatch t=%0.3f us REF outputs gl %h rtl %h", $realtime * 1.0e-3,
                 {prdata, lock, irq, dcr_en, run, psc_rstb, pfd_rstb, sync, n},
                 {m.prdata, m.lock, m.irq, m.dcr_en, m.run, m.psc_rstb, m.pfd_rstb, m.sync, m.n});
      gl_mismatches++;
    end
  end

  initial begin
    string f;
    real   us;
    if (!$value$plusargs("vcd=%s", f)) f = "secal_logic.vcd";
    if (!$value$plusargs("vcd_us=%f", us)) us = 2.0;
    if (!$test$plusargs("vcd_at0")) wait (m.rec_ck === 1'b1);   // debugging: dump from reset on
    $display("vcd_start_us = %0.3f", $realtime * 1.0e-3);
    $dumpfile(f);
    $dumpvars(0, gl);
    #(us * 1.0e3);
    $dumpoff;
    $dumpflush;
    $display("vcd_end_us = %0.3f", $realtime * 1.0e-3);
  end

  final begin
    $display("gl_samples = %0d", gl_samples);
    $display("gl_mismatches = %0d", gl_mismatches);
  end
endmodule
