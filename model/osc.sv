// SECAL model: the DCO (DCR + four-stage ring + buffer) as a CK edge source.
//
//   b  = ones in BAND_T                      (band, 0..15: the logic's band_t[14]
//        is band 15, every capacitor off, which reaches no ring pin)
//   v  = the vernier: BAND_V[j] high takes sub-unit j off (thermometer, 0..16)
//   u  = 16*ones(FINE_T) + FINE_B + DITH + BBUP*PROP/16     (DCR code, LSB units;
//        PROP has 12 legs, leg k = 2^(k-4) units)
//   uf : VR lag, first order:  uf <- u + (uf - u)*exp(-dt/tau)   (exact for a
//        piecewise-constant u; advanced on every change of u and at every edge)
//        for the fine part F + DITH; the proportional part BBUP * sum_k
//        PROP[k] 2^(k-4) wp[k] has its own lag, tau_b (VR's response to BBUP),
//        and leg weights wp[k] from the DCR's measured dynamic step (F2; written
//        by model/run.py --dcr so that the model's mean step over a REF half
//        period equals the measured one; 1 and tau without a record)
//   f(b, uf): measured table, linear interpolation in u (linear extrapolation
//        beyond the first and last point), times fscale (1.0; the harness moves it
//        for the monitor test, the standby drift and the ramps)
//   the vernier (design review F19): the ring has 14 band units and the vernier
//        (a 15th unit of 16 sub-units); table row b < 15 is band b with the
//        vernier on, row 15 every capacitor off. With T(b, u) = 1/f(b, u),
//        T(b, v, u) = T(b, u) - (T(b, u) - T(b+1, u)) . rho_b . S / (16 w_b)  (b < 14),
//        T(14, v, u) = T(14, u) - (T(14, u) - T(15, u)) . S / S16,   T(15, v, u) = T(15, u),
//        S = sum of the weights w_j of the walked sub-units (BAND_V[j] high), S16
//        that of all 16, w_j = 1 + N(0, sigma_sub), w_b = 1 + N(0, sigma_unit) the
//        band unit's own (seeded; the table's rows are the nominal ring, so the
//        unit's mismatch shows against the vernier, as in the swap); rho_b from the
//        record (its ratios at bands 8 and 13, linear in b: the swap's residual,
//        5 to 10 % of a band step on the drawn ring).
//   period T_k = 1/f + j_k + w_k,  j_k ~ N(0, jit_ps) white,
//                                  w_k = w_{k-1} + N(0, rw_fs) random walk
//   CK: half periods T/2 (noise on the half that ends in a rising edge); edge
//        times kept as absolute reals, so the 1 ps time step never accumulates.
//   RUN low or DCR_EN low: CK low, no edges. RUN rising (DCR_EN high): first CK
//        rise start_ns later (START_NS at seed 1, else seeded in 0.5 to 1.5
//        START_NS: the ring's phase against REF differs from seed to seed;
//        +start_ns=D sets it).
//        RUN rising less than 5*tau after DCR_EN rises is reported (VR not
//        settled: the wake order is wrong).
//
// Table file (written by model/run.py): "nbands tau_ns", then for each band
// (0..15) "band npts" and npts lines "u f_mhz"; then, optional, "prop tau_b_ns"
// and twelve leg weights wp[0..11]; then, optional, "vernier rho_0 .. rho_14
// sigma_sub sigma_unit" (without it: 1, 0, 0).
`timescale 1ns/1ps
module secal_osc #(
  parameter real START_NS = 0.2,        // RUN rise to the first CK rise (ring bench)
  parameter int  MAXP     = 64          // most table points a band
) (
  input  logic        dcr_en,
  input  logic        run,
  input  logic [14:0] band_t,
  input  logic [15:0] band_v,
  input  logic [14:0] fine_t,
  input  logic [3:0]  fine_b,
  input  logic        dith,
  input  logic [11:0] prop,
  input  logic        bbup,              // direct proportional path (arbiter)
  output logic        ck
);
  // $realtime read through a variable: Verilator 5.046 evaluates
  // 1.0e3*$realtime in integer time units (1000 for 1.235 ns).
  function automatic real now();
    real t;
    t = $realtime;
    return t;
  endfunction
  `include "secal_rng.svh"

  // Table.
  int  nb;
  real tau_ns;
  int  np   [0:16];
  real tu   [0:16][0:MAXP-1];
  real tf   [0:16][0:MAXP-1];
  real v_rho [0:15];                             // vernier ratio of each band (15: unused)
  real v_sig = 0.0, u_sig = 0.0;                 // sub-unit and unit mismatch
  real wv [0:15];                                // sub-unit weights
  real wu [0:15];                                // band unit weights

  // Noise and test knobs (set by plusargs here or by the harness).
  real fscale = 1.0;                    // frequency multiplier (monitor test, standby drift)
  real start_ns = START_NS;             // RUN rise to the first CK rise: seeded in
                                        // [0.5, 1.5] x START_NS, so the ring's phase
                                        // against REF differs from seed to seed
  real jit_ps = 0.0;                    // white period jitter, rms per period
  real rw_fs  = 0.0;                    // random-walk period step, rms per period
  real w_ns   = 0.0;                    // random-walk period offset

  // VR lag state: fine (u_in, uf) and proportional (p_in, pf) parts.
  real u_in, uf, t_uf, t_en, p_in, pf;
  real tau_b;                           // VR's response to BBUP
  real wp [0:11];                       // PROP leg weights (dynamic over static)
  int  b_in;
  real v_in;                            // walked sub-units, in weights
  int  gen = 0;                         // launch count: a stop ends the old edge loop

  // Observed by the harness.
  real f_now_mhz;
  real t_edge = 0.0;                    // the next CK edge, before rounding to the time step
  int  edges = 0;
  int  errors = 0;

  function automatic real code_u();
    return real'(16 * $countones(fine_t) + fine_b + dith)
         + (bbup ? real'(prop) / 16.0 : 0.0);
  endfunction
  function automatic real code_fine();
    return real'(16 * $countones(fine_t) + fine_b + dith);
  endfunction
  function automatic real code_prop();
    real v;
    v = 0.0;
    if (bbup) for (int k = 0; k < 12; k++) if (prop[k]) v += wp[k] * (2.0 ** (k - 4));
    return v;
  endfunction

  function automatic real f_table(int b, real u);
    int k, n;
    real a;
    if (b < 0) b = 0;
    if (b > 16) b = 16;
    if (np[b] == 0) b = b - 1;
    n = np[b];
    if (n == 1) return tf[b][0];
    k = 0;
    while (k < n - 2 && u > tu[b][k+1]) k++;
    a = (u - tu[b][k]) / (tu[b][k+1] - tu[b][k]);
    return tf[b][k] + a * (tf[b][k+1] - tf[b][k]);
  endfunction

  // period of band b with the vernier walked by vs (sum of weights), code u (ns)
  function automatic real f_dco(int b, real vs, real u);
    real t0, t1;
    if (b < 0) b = 0;
    if (b > nb - 1) b = nb - 1;
    t0 = 1.0 / f_table(b, u);
    if (vs == 0.0 || b == nb - 1) return 1.0 / t0;   // the top row: every capacitor off
    t1 = 1.0 / f_table(b + 1, u);
    // below the top row the walk ends rho_b short of the next band's row (the swap's
    // residual); from the row under the top one the walk is the vernier alone, which
    // ends on the top row itself
    if (b == nb - 2) return 1.0 / (t0 - (t0 - t1) * vs / vern_sum(16'hffff));
    return 1.0 / (t0 - (t0 - t1) * v_rho[b] * vs / (16.0 * wu[b]));
  endfunction
  function automatic real vern_sum(input logic [15:0] bv);
    real x;
    x = 0.0;
    for (int j = 0; j < 16; j++) if (bv[j]) x += wv[j];
    return x;
  endfunction

  task automatic advance();
    real dt;
    dt = now() - t_uf;
    if (dt > 0.0) begin
      uf = u_in + (uf - u_in) * $exp(-dt / tau_ns);
      pf = p_in + (pf - p_in) * $exp(-dt / tau_b);
    end
    t_uf = now();
  endtask

  // Load the table.
  initial begin
    string path;
    int fd, r, b, n, i;
    real uu, ff;
    longint unsigned seed;
    if (!$value$plusargs("osc_table=%s", path)) path = "osc_table.txt";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("osc: FATAL cannot open %s", path);
      $fatal(1);
    end
    r = $fscanf(fd, "%d %f", nb, tau_ns);
    for (i = 0; i < 17; i++) np[i] = 0;
    for (int k = 0; k < nb; k++) begin
      r = $fscanf(fd, "%d %d", b, n);
      if (r != 2 || b < 0 || b > 16 || n < 1 || n > MAXP) begin
        $display("osc: FATAL bad table at band entry %0d", k);
        $fatal(1);
      end
      np[b] = n;
      for (i = 0; i < n; i++) begin
        r = $fscanf(fd, "%f %f", uu, ff);
        tu[b][i] = uu;
        tf[b][i] = ff;
      end
    end
    tau_b = tau_ns;
    for (i = 0; i < 12; i++) wp[i] = 1.0;
    for (i = 0; i < 16; i++) v_rho[i] = 1.0;
    begin
      string key;
      real w;
      r = $fscanf(fd, "%s %f", key, uu);
      if (r == 2 && key == "prop") begin
        tau_b = uu;
        for (i = 0; i < 12; i++) begin
          r = $fscanf(fd, "%f", w);
          if (r != 1) begin
            $display("osc: FATAL bad prop line in %s", path);
            $fatal(1);
          end
          wp[i] = w;
        end
        r = $fscanf(fd, "%s %f", key, uu);
      end
      if (r == 2 && key == "vernier") begin
        v_rho[0] = uu;
        for (i = 1; i < 15; i++) if ($fscanf(fd, "%f", v_rho[i]) != 1) r = 0;
        if (r == 2) r = $fscanf(fd, "%f %f", v_sig, u_sig);
        if (r != 2) begin
          $display("osc: FATAL bad vernier line in %s", path);
          $fatal(1);
        end
      end
    end
    $fclose(fd);
    if (tau_ns < 0.001) tau_ns = 0.001;
    if (tau_b < 0.001) tau_b = 0.001;
    void'($value$plusargs("osc_jit_ps=%f", jit_ps));
    void'($value$plusargs("osc_rw_fs=%f", rw_fs));
    seed = 64'd1;
    void'($value$plusargs("seed=%d", seed));
    // the vernier's and band units' mismatch: their own seeded stream, so the
    // noise sequences stay those of a seed
    rng_s = seed * 64'd7919 + 64'd101;
    for (i = 0; i < 16; i++) wv[i] = 1.0 + v_sig * rng_gauss();
    for (i = 0; i < 16; i++) wu[i] = 1.0 + u_sig * rng_gauss();
    rng_s = seed * 64'd1000003 + 64'd17;
    if (seed != 64'd1) start_ns = START_NS * (0.5 + rng_uniform());
    void'($value$plusargs("start_ns=%f", start_ns));
    u_in = code_fine();
    uf = u_in;
    p_in = code_prop();
    pf = p_in;
    t_uf = 0.0;
    t_en = 0.0;
    b_in = $countones(band_t);
    v_in = vern_sum(band_v);
  end

  // VR lag: advance with the old code, then take the new one.
  always @(fine_t or fine_b or dith or prop or bbup) begin
    advance();
    u_in = code_fine();
    p_in = code_prop();
  end
  always @(band_t) b_in = $countones(band_t);
  always @(band_v) v_in = vern_sum(band_v);

  always @(posedge dcr_en) begin
    advance();
    uf = code_fine();   // VR rises from 0; the wake order gives it >= 3 REF cycles
    pf = code_prop();
    t_en = now();
  end

  // Edge generator.
  initial begin
    real t_next, per, h;
    int my;
    ck = 1'b0;
    forever begin
      wait (run === 1'b1 && dcr_en === 1'b1);
      if (now() - t_en < 5.0 * tau_ns && now() > 0.0) begin
        $display("osc: ERROR RUN rose %0.3f ns after DCR_EN (VR needs %0.3f ns)",
                 now() - t_en, 5.0 * tau_ns);
        errors++;
      end
      gen++;
      my = gen;
      t_next = now() + start_ns;
      #(start_ns);
      while (run === 1'b1 && dcr_en === 1'b1) begin
        ck = ~ck;
        edges++;
        advance();
        f_now_mhz = f_dco(b_in, v_in, uf + pf) * fscale;
        per = 1000.0 / f_now_mhz;
        if (ck) h = 0.5 * per;                       // high half: ends in a fall
        else begin                                   // low half: ends in a rise
          if (rw_fs > 0.0) w_ns += 1.0e-6 * rw_fs * rng_gauss();
          h = 0.5 * per + w_ns;
          if (jit_ps > 0.0) h += 1.0e-3 * jit_ps * rng_gauss();
        end
        if (h < 0.05) h = 0.05;
        t_next += h;
        t_edge = t_next;
        #(t_next - now());
      end
      ck = 1'b0;
    end
  end

endmodule
