// Reference phase step from a given loop state, in place of the harness's reference and scenarios
// (+define+SECAL_STEP, Icarus). In a preset run (+scenario=step) model time T_LEAD is the other
// run's snapshot time; +scenario=snap is a cold start whose snapshots model/step_dump.sv takes.

  localparam real T_LEAD = 1.0;

  real    step_ps = 200.0, ref0_ns = 20.0, stop_ns = 1.0e4;
  longint step_ref = -1;
  int     edge_fd = 0;

  // reference: REF rise k at ref0_ns + k TREF, step_ps late from rise step_ref on
  initial begin
    real t;
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("ref0_ns=%f", ref0_ns));
    void'($value$plusargs("step_ref=%d", step_ref));
    forever begin
      t_ref_ideal = ref0_ns + TREF * real'(ref_k);
      t = t_ref_ideal;
      if (step_ref >= 0 && ref_k >= step_ref) t += 1.0e-3 * step_ps;
      #(t - now());
      ref_clk = 1'b1;
      ref_k++;
      #(TREF / 2.0);
      ref_clk = 1'b0;
    end
  end

  // edge record (ps)
  function automatic longint ps();
    return $rtoi(now() * 1.0e3 + 0.5);
  endfunction
  always @(posedge ref_clk) if (edge_fd) $fwrite(edge_fd, "r %0d\n", ps());
  always @(posedge fclk) if (edge_fd) $fwrite(edge_fd, "f %0d %0d\n", ps(), sgn);
  always @(negedge fclk) if (edge_fd) $fwrite(edge_fd, "x %0d\n", ps());
  always @(posedge psc) if (edge_fd) $fwrite(edge_fd, "p %0d\n", ps());
  always @(lock) if (edge_fd && lock !== 1'bx) $fwrite(edge_fd, "l %0d %0d\n", ps(), lock);

  // the analog state that a snapshot of the logic leaves out
  task automatic analog_state();
    if (edge_fd)
      $fwrite(edge_fd, "a %0d %0d %0d %0d %0d %0d %0.6f %0.9f %0.9f %0d %0d %0.6f %0d\n", ps(),
              $countones(band_t), $countones(band_v), 16 * $countones(fine_t) + fine_b, prop, dith,
              osc.f_now_mhz, osc.uf, osc.pf, bbup, det.rng_s, osc.t_edge, ck);
  endtask

  // placement of a preset start (model times, ns; see model/step.py)
  real    pre_ck_ns = 2.0, pre_fclk_ns = -1.0;
  int     pre_div_c = 0, pre_div_q = 0, pre_psc_c = 0;
  int     pre_up = 0, pre_dn = 0, pre_up_s = 0, pre_dn_s = 0;
  int     pre_bbup = 0, pre_sgn = 0, pre_rup = 0, pre_rdn = 0, pre_state = 0;
  real    pre_t_up = 0.0, pre_t_dn = 0.0;
  longint unsigned pre_rng = 0;

  task automatic preset_logic(input int k);
`ifdef SECAL_PRESET
    `include `SECAL_PRESET
`else
    $display("step: FATAL the preset scenario needs +define+SECAL_PRESET=<file>");
    $fatal(1);
`endif
  endtask

  initial begin
    string file;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "snap";
    if (!$value$plusargs("N=%d", nn)) nn = 16;
    void'($value$plusargs("stop_ns=%f", stop_ns));
    if (!$value$plusargs("edge_file=%s", file)) file = "edges.txt";
    edge_fd = $fopen(file, "w");
    $display("scenario = %s N = %0d", scenario, nn);

    if (scenario == "snap") begin
      #1 rst_n = 1'b0;
      #(5.0 * TREF);
      @(posedge ref_clk); #2;
      rst_n = 1'b1;
      if (nn != 16) apb_write(`SECAL_A_N, nn[15:0]);
      apb_write(`SECAL_A_IRQEN, `SECAL_FLAG_MON);
    end

    else if (scenario == "step") begin
      void'($value$plusargs("pre_state=%d", pre_state));
      void'($value$plusargs("pre_ck_ns=%f", pre_ck_ns));
      void'($value$plusargs("pre_fclk_ns=%f", pre_fclk_ns));
      void'($value$plusargs("pre_div_c=%d", pre_div_c));
      void'($value$plusargs("pre_div_q=%d", pre_div_q));
      void'($value$plusargs("pre_psc_c=%d", pre_psc_c));
      void'($value$plusargs("pre_up=%d", pre_up));
      void'($value$plusargs("pre_dn=%d", pre_dn));
      void'($value$plusargs("pre_t_up=%f", pre_t_up));
      void'($value$plusargs("pre_t_dn=%f", pre_t_dn));
      void'($value$plusargs("pre_up_s=%d", pre_up_s));
      void'($value$plusargs("pre_dn_s=%d", pre_dn_s));
      void'($value$plusargs("pre_bbup=%d", pre_bbup));
      void'($value$plusargs("pre_sgn=%d", pre_sgn));
      void'($value$plusargs("pre_rup=%d", pre_rup));
      void'($value$plusargs("pre_rdn=%d", pre_rdn));

      // counters and levels first. FCLK and PSC high at the snapshot rise here, before the logic
      // is preset, or FCLK's fall (the retimer's strobe) would be lost. REF stays low, since only
      // its rises act.
      #0.001;
      div.nl = nn;
      div.c = pre_div_c;
      pre.c = 3'(pre_psc_c);
      pre.q = (pre_psc_c >= 4);
      osc.start_ns = pre_ck_ns - 0.25;
      if (pre_div_q) div.q = 1'b1;

      // the logic, whole
      #(0.25 - now());
      preset_logic(pre_state);
      // the oscillator's wake check does not apply: RUN and DCR_EN rose together by the preset.
      // rst_n rises only now, so that the harness's checks do not take the preset's own changes
      // of the codes for the loop's.
      #0.001 osc.errors = 0;
      #(0.3 - now()) rst_n = 1'b1;

      // the detector, once the spurious FCLK rise above has cleared the PFD
      #(0.6 - now());
      det.up = pre_up[0];
      det.dn = pre_dn[0];
      det.t_up = pre_t_up;
      det.t_dn = pre_t_dn;
      det.up_s = pre_up_s[0];
      det.dn_s = pre_dn_s[0];
      det.bbup = pre_bbup[0];
      det.sgn = pre_sgn[0];
      det.rup = pre_rup[0];
      det.rdn = pre_rdn[0];
      if ($value$plusargs("pre_rng=%d", pre_rng)) det.rng_s = pre_rng;

      // VR at the code's settled value, the proportional part at the present BBUP (or, from the
      // model's own snapshot, where they were)
      #(0.7 - now());
      osc.u_in = osc.code_fine();
      osc.uf = osc.u_in;
      osc.p_in = osc.code_prop();
      osc.pf = osc.p_in;
      void'($value$plusargs("pre_uf=%f", osc.uf));
      void'($value$plusargs("pre_pf=%f", osc.pf));
      osc.t_uf = now();

      // an FCLK rise already on its way through the divider's delay
      if (pre_fclk_ns > 0.0) begin
        #(pre_fclk_ns - div.TPD_NS - now());
        div.q = 1'b1;
      end
    end

    else begin
      $display("step: FATAL unknown scenario %s", scenario);
      $fatal(1);
    end

    #(stop_ns - now());
    $fclose(edge_fd);
    edge_fd = 0;
    $display("lock_end = %0d", lock);
    $display("gain_end = %0d", dut.g);
    $display("osc_errors = %0d", osc.errors);
    $display("assert_errors = %0d", assert_errors + osc.errors);
    $display("sim_end_us = %0.3f", now() * 1.0e-3);
    $finish;
  end
