* the logic's outputs onto the analog pins (the cold start; the run started in lock writes its own)

* the logic's outputs onto the analog pins, full swing. The ramp only shapes the input of each
* block's own input inverter, which restores the edge.
Adac [d_lock d_irq d_dcr_en d_run d_psc_rstb d_pfd_rstb d_sync d_n4 d_n3 d_n2 d_n1 d_n0
+ d_band_t14 d_band_t13 d_band_t12 d_band_t11 d_band_t10 d_band_t9 d_band_t8 d_band_t7
+ d_band_t6 d_band_t5 d_band_t4 d_band_t3 d_band_t2 d_band_t1 d_band_t0
+ d_band_v15 d_band_v14 d_band_v13 d_band_v12 d_band_v11 d_band_v10 d_band_v9 d_band_v8
+ d_band_v7 d_band_v6 d_band_v5 d_band_v4 d_band_v3 d_band_v2 d_band_v1 d_band_v0
+ d_fine_t14 d_fine_t13 d_fine_t12 d_fine_t11 d_fine_t10 d_fine_t9 d_fine_t8 d_fine_t7
+ d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0
+ d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_dith
+ d_prop11 d_prop10 d_prop9 d_prop8 d_prop7 d_prop6 d_prop5 d_prop4 d_prop3 d_prop2 d_prop1 d_prop0]
+ [LOCK IRQ DCR_EN RUN PSC_RSTB PFD_RSTB SYNC N4 N3 N2 N1 N0
+ BAND_T14 BAND_T13 BAND_T12 BAND_T11 BAND_T10 BAND_T9 BAND_T8 BAND_T7
+ BAND_T6 BAND_T5 BAND_T4 BAND_T3 BAND_T2 BAND_T1 BAND_T0
+ BAND_V15 BAND_V14 BAND_V13 BAND_V12 BAND_V11 BAND_V10 BAND_V9 BAND_V8
+ BAND_V7 BAND_V6 BAND_V5 BAND_V4 BAND_V3 BAND_V2 BAND_V1 BAND_V0
+ FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7
+ FINE_T6 FINE_T5 FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH
+ PROP11 PROP10 PROP9 PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0] dac_vdd
.model dac_vdd dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
