* the loop logic co-simulated by d_cosim (model secal_rtl, written by the run) and its input bridges

* BAND_V comes from the logic (the vernier walk while locked: design review F9, F19); the search
* leaves it low (v = 0, every sub-unit on)

* clocks and detector outputs into the logic, at mid-supply. The delay is not seen by the analog
* loop (the logic acts on PSC edges and the phase is compared in the PFD); 20 ps rather than 1 ps
* lets the time point the bridge forces after each edge fall on a normal step.
Aadc [REF FCLK PSC SGN RUP RDN RST_N STBY]
+ [d_ref d_fclk d_psc d_sgn d_rup d_rdn d_rst_n d_stby] adc_mid
.model adc_mid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

Alogic [d_ref d_fclk d_psc d_sgn d_rup d_rdn d_rst_n d_stby]
+ [d_lock d_irq d_dcr_en d_run d_psc_rstb d_pfd_rstb d_sync d_n4 d_n3 d_n2 d_n1 d_n0
+ d_band_t14 d_band_t13 d_band_t12 d_band_t11 d_band_t10 d_band_t9 d_band_t8 d_band_t7
+ d_band_t6 d_band_t5 d_band_t4 d_band_t3 d_band_t2 d_band_t1 d_band_t0
+ d_band_v15 d_band_v14 d_band_v13 d_band_v12 d_band_v11 d_band_v10 d_band_v9 d_band_v8
+ d_band_v7 d_band_v6 d_band_v5 d_band_v4 d_band_v3 d_band_v2 d_band_v1 d_band_v0
+ d_fine_t14 d_fine_t13 d_fine_t12 d_fine_t11 d_fine_t10 d_fine_t9 d_fine_t8 d_fine_t7
+ d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0
+ d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_dith
+ d_prop11 d_prop10 d_prop9 d_prop8 d_prop7 d_prop6 d_prop5 d_prop4 d_prop3 d_prop2 d_prop1 d_prop0] secal_rtl

* the lock pin and IRQ load nothing
RLOCK LOCK 0 1meg
RIRQ IRQ 0 1meg
