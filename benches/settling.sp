* SECAL settling run: cold start to lock at N = 16, held, then reference phase steps
*
* refbuf, detector and DCR in transistors; the ring and the divider behavioural, fitted to the
* corner's transistor measurements (benches/measure/ringvr.py); the loop logic, the reference
* source and the step sequencer co-simulated by d_cosim and Icarus (benches/settling_cosim.sv).
* benches/settling.py writes a top deck in the run folder that includes, in this order:
*   the corner's model header (it sets .param vdd) and the leaf cells;
*   settling_ring.spice, the behavioural ring (node cyc, its phase in cycles, and fr, f in GHz);
*   settling_run.spice with .param tstop, ndiv (N), tpd (the divider's delay, ns), kfclk (the
*   FCLK edge's steepness), rdiv (the divider's output resistance) and the d_cosim .model;
*   this file.

.include ../cells/bbpd.spice

VDDA VDDA 0 {vdd}

* reference: edges from the wrapper, 200 ps at a 1 kohm source
RREF REF_INS REF_IN 1k
Xrefbuf REF_IN REF VDDA 0 refbuf
Xbbpd REF FCLK PFD_RSTB FCLK RUP RDN SGN BBUP BBDN VDDA 0 bbpd
Xdcr DCR_EN FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7 FINE_T6 FINE_T5
+ FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH PROP11 PROP10 PROP9
+ PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0 BBUP VR VDDA 0 dcr

* ring clock and divider output
* CK only counts in the wrapper, so its edge may lag by a time step. FCLK is exact: it rises
* where the phase tpd earlier was div_ph plus a multiple of N, and falls N/2 cycles later.
BCK ck_a 0 V = sin(6.283185307*v(cyc))
BFD fclk_s 0 V = {vdd}/2*min(max(v(DIV_EN)/{vdd}, 0), 1)
+ *(1 + tanh({kfclk}*sin(6.283185307*(v(cyc) - v(fr)*{tpd}
+ - (v(DIV_P4)*16 + v(DIV_P3)*8 + v(DIV_P2)*4 + v(DIV_P1)*2 + v(DIV_P0))/{vdd})/{ndiv})))
RDIV fclk_s FCLK {rdiv}

* logic pins as in benches/loop.sp (PSC stays inside the wrapper)
CREFPIN REF 0 34f
CFCLKPIN FCLK 0 27.4f
CSGNPIN SGN 0 28f
CRUPPIN RUP 0 28f
CRDNPIN RDN 0 28f

Aadc [REF FCLK SGN RUP RDN] [d_ref d_fclk d_sgn d_rup d_rdn] adc_mid
.model adc_mid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
Ack [ck_a] [d_ck] adc_ck
.model adc_ck adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

Alogic [d_ref d_fclk d_ck d_sgn d_rup d_rdn]
+ [d_ref_src d_done d_lock d_dcr_en d_run d_pfd_rstb d_div_en d_div_p4 d_div_p3 d_div_p2 d_div_p1 d_div_p0
+ d_band_t13 d_band_t12 d_band_t11 d_band_t10 d_band_t9 d_band_t8 d_band_t7
+ d_band_t6 d_band_t5 d_band_t4 d_band_t3 d_band_t2 d_band_t1 d_band_t0
+ d_band_v15 d_band_v14 d_band_v13 d_band_v12 d_band_v11 d_band_v10 d_band_v9 d_band_v8
+ d_band_v7 d_band_v6 d_band_v5 d_band_v4 d_band_v3 d_band_v2 d_band_v1 d_band_v0
+ d_fine_t14 d_fine_t13 d_fine_t12 d_fine_t11 d_fine_t10 d_fine_t9 d_fine_t8 d_fine_t7
+ d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0
+ d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_dith
+ d_prop11 d_prop10 d_prop9 d_prop8 d_prop7 d_prop6 d_prop5 d_prop4 d_prop3 d_prop2 d_prop1 d_prop0] secal_rtl

Aref [d_ref_src] [REF_INS] dac_ref
.model dac_ref dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

Adac [d_done d_lock d_dcr_en d_run d_pfd_rstb d_div_en d_div_p4 d_div_p3 d_div_p2 d_div_p1 d_div_p0
+ d_band_t13 d_band_t12 d_band_t11 d_band_t10 d_band_t9 d_band_t8 d_band_t7
+ d_band_t6 d_band_t5 d_band_t4 d_band_t3 d_band_t2 d_band_t1 d_band_t0
+ d_band_v15 d_band_v14 d_band_v13 d_band_v12 d_band_v11 d_band_v10 d_band_v9 d_band_v8
+ d_band_v7 d_band_v6 d_band_v5 d_band_v4 d_band_v3 d_band_v2 d_band_v1 d_band_v0
+ d_fine_t14 d_fine_t13 d_fine_t12 d_fine_t11 d_fine_t10 d_fine_t9 d_fine_t8 d_fine_t7
+ d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0
+ d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_dith
+ d_prop11 d_prop10 d_prop9 d_prop8 d_prop7 d_prop6 d_prop5 d_prop4 d_prop3 d_prop2 d_prop1 d_prop0]
+ [DONE LOCK DCR_EN RUN PFD_RSTB DIV_EN DIV_P4 DIV_P3 DIV_P2 DIV_P1 DIV_P0
+ BAND_T13 BAND_T12 BAND_T11 BAND_T10 BAND_T9 BAND_T8 BAND_T7
+ BAND_T6 BAND_T5 BAND_T4 BAND_T3 BAND_T2 BAND_T1 BAND_T0
+ BAND_V15 BAND_V14 BAND_V13 BAND_V12 BAND_V11 BAND_V10 BAND_V9 BAND_V8
+ BAND_V7 BAND_V6 BAND_V5 BAND_V4 BAND_V3 BAND_V2 BAND_V1 BAND_V0
+ FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7
+ FINE_T6 FINE_T5 FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH
+ PROP11 PROP10 PROP9 PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0] dac_vdd
.model dac_vdd dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
RDONE DONE 0 1meg
RLOCK LOCK 0 1meg

.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 klu bypass=1
.tran {tmax} {tstop} 0 {tmax}
.csparam tstop={tstop}
.csparam vth={vdd/2}

.control
set num_threads=1
set filetype=binary
save v(ref) v(fclk) v(lock) v(vr) v(fr) i(vdda) v(done)
stop when v(done) > $&vth
run
rusage all
write settling.raw v(ref) v(fclk) v(lock) v(vr) v(fr) i(vdda) v(done)
.endc
