`timescale 1ns/1ps
// A second top beside model/secal_model.sv: once the model has held lock for +snap_after_us, the
// logic's registers are dumped at one instant of a locked REF cycle, where FCLK, REF and PSC are
// all low (after FCLK's fall, so SGN holds the last decision), for benches/rtl_state.py.
module model_snapshot;
  real after_us, t0;
  integer fd;

  initial begin
    if (!$value$plusargs("snap_after_us=%f", after_us)) after_us = 4.0;
    $dumpfile("model_state.vcd");
    $dumpvars(0, secal_model.dut);
    $dumpvars(0, secal_model.dut.u_seq.lc[0]);
    $dumpvars(0, secal_model.dut.u_seq.lc[1]);
    $dumpvars(0, secal_model.dut.u_seq.lc[2]);
    $dumpvars(0, secal_model.dut.u_seq.lc[3]);
    $dumpoff;

    // locked and held
    forever begin
      @(posedge secal_model.ref_clk);
      if (secal_model.lk_ok && $realtime - secal_model.lk_t >= 1.0e3 * after_us) break;
    end

    // a quiet instant: FCLK fallen, PSC low, REF low, no edge within 0.2 ns
    forever begin
      @(negedge secal_model.fclk);
      #0.3;
      if (secal_model.psc) @(negedge secal_model.psc);
      #0.2;
      if (!secal_model.fclk && !secal_model.psc && !secal_model.ref_clk) break;
    end
    t0 = $realtime;
    $dumpon;
    #0.001 $dumpoff;

    fd = $fopen("model_state.txt", "w");
    $fdisplay(fd, "t_ns %0.4f", t0);
    $fdisplay(fd, "band %0d", $countones(secal_model.band_t));
    $fdisplay(fd, "vern %0d", $countones(secal_model.band_v));
    $fdisplay(fd, "fine %0d", 16 * $countones(secal_model.fine_t) + secal_model.fine_b);
    $fdisplay(fd, "dith %0d", secal_model.dith);
    $fdisplay(fd, "prop %0d", secal_model.prop);
    $fdisplay(fd, "sgn %0d", secal_model.sgn);
    $fdisplay(fd, "bbup %0d", secal_model.bbup);
    $fdisplay(fd, "g %0d", secal_model.dut.g);
    $fdisplay(fd, "pe_ps %0.3f", secal_model.pe_ps);
    $fclose(fd);
    $finish;
  end
endmodule
