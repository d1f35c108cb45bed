`timescale 1ns/1ps
// Snapshots of the loop logic for a preset start (model/step.py): at each time in +snap_file the
// analog state goes to the edge record and every register of secal_model.dut to +snap_vcd, one
// $dumpon section a snapshot. Compiled as a second top module beside secal_model.
module step_dump;
  initial begin
    string times, vcd;
    int fd;
    real t;
    if ($value$plusargs("snap_file=%s", times)) begin
      if (!$value$plusargs("snap_vcd=%s", vcd)) vcd = "state.vcd";
      $dumpfile(vcd);
      $dumpvars(0, secal_model.dut);
      // the learnt compensations are an unpacked array, which the instance's dump leaves out
      $dumpvars(0, secal_model.dut.u_seq.lc[0]);
      $dumpvars(0, secal_model.dut.u_seq.lc[1]);
      $dumpvars(0, secal_model.dut.u_seq.lc[2]);
      $dumpvars(0, secal_model.dut.u_seq.lc[3]);
      $dumpoff;
      fd = $fopen(times, "r");
      if (fd == 0) begin
        $display("step_dump: FATAL cannot open %s", times);
        $fatal(1);
      end
      while ($fscanf(fd, "%f", t) == 1) begin
        #(t - $realtime);
        secal_model.analog_state();
        $dumpon;
        #0.001 $dumpoff;
      end
      $fclose(fd);
    end
  end
endmodule
