* detector bench: both decisions, held step, droop and supply current

* ==============================================================================
* detector.sp  Detector decisions, held step, droop and current
* ==============================================================================

.include sg13g2_stdcell.spice
.include ../ip/detector.spice

.param peak  = 0.12
.param small = {0.84*peak}
.param ftone = 5.2e9
.param srcgain = 1.05

* ---- supplies ----------------------------------------------------------------
Vvddl   vddl    0       {vddl}
Vdet    vddl    vddl_d  0
Vlogic  vlogic  0       {vddl}

* ---- tone through the tank's impedance ----------------------------------------
* Each code change moves the envelope 0.3 ns after its clock edge over 0.5 ns.
Venv    env     0       PWL(0 0 42.3n 0 42.8n {small} 62.3n {small} 62.8n {peak}
+                           102.3n {peak} 102.8n {small} 122.3n {small} 122.8n 0)
Btone_p srcp    0       V = {vdd} + 0.5*srcgain*v(env)*sin(2*pi*ftone*time)
Btone_n srcn    0       V = {vdd} - 0.5*srcgain*v(env)*sin(2*pi*ftone*time)
Rsrc_p  srcp    tankp   260
Rsrc_n  srcn    tankn   260

* ---- logic through kit buffers -------------------------------------------------
* The logic's outputs follow the clock's rising edge by 0.3 ns.
Vclk_in clk_in  0       PULSE(0 {vddl} 2n 0.1n 0.1n 4.9n 10n)
Ven_in  en_in   0       PWL(0 0 12.3n 0 12.4n {vddl})
Vtrk_in trk_in  0       PWL(0 0 42.3n 0 42.4n {vddl} 52.3n {vddl} 52.4n 0
+                           62.3n 0 62.4n {vddl} 72.3n {vddl} 72.4n 0
+                           82.3n 0 82.4n {vddl} 92.3n {vddl} 92.4n 0
+                           102.3n 0 102.4n {vddl} 112.3n {vddl} 112.4n 0
+                           122.3n 0 122.4n {vddl})
Vsel_in sel_in  0       PWL(0 0 62.3n 0 62.4n {vddl} 82.3n {vddl} 82.4n 0
+                           102.3n 0 102.4n {vddl})
Xbuf_clk clk    clk_in  vlogic  0       sg13g2_buf_2
Xbuf_en  det_en en_in   vlogic  0       sg13g2_buf_2
Xbuf_trk trk    trk_in  vlogic  0       sg13g2_buf_2
Xbuf_sel sel    sel_in  vlogic  0       sg13g2_buf_2
Ccmp     cmp    0       5f

* ---- idet sink ---------------------------------------------------------------
* 100 uA with 0.2 V of compliance, like the bias cell's NPN sink.
Bidet   idet    0       I = 100u*min(1, max(0, v(idet)/0.2))

* ---- detector ----------------------------------------------------------------
Xdet    tankp tankn det_en sel trk clk cmp idet vddl_d 0 detector

* ---- measures ----------------------------------------------------------------
* A holds the smaller sample at the edge at 82 ns and the larger at 122 ns.
* B then tracks with the tone off, the worst voltage across A's open switch, for the droop.
.tran 5p 442n
.save v(xdet.holda) v(xdet.holdb) v(cmp) i(vdet)

.meas tran lo_edge    find v(cmp) at=82.05n
.meas tran lo_after   find v(cmp) at=83.05n
.meas tran hi_edge    find v(cmp) at=122.05n
.meas tran hi_after   find v(cmp) at=123.05n
.meas tran va_lo      find v(xdet.holda) at=81.9n
.meas tran vb_lo      find v(xdet.holdb) at=81.9n
.meas tran va_hi      find v(xdet.holda) at=121.9n
.meas tran vb_hi      find v(xdet.holdb) at=121.9n
.meas tran va_end     find v(xdet.holda) at=441.9n
.meas tran idet_avg   avg i(vdet) from=22n to=122n

.meas tran cmp_hi     param='(hi_edge > 0.5*vddl) && (hi_after > 0.5*vddl) ? 1 : 0'
.meas tran cmp_lo     param='(lo_edge > 0.5*vddl) || (lo_after > 0.5*vddl) ? 1 : 0'
.meas tran step_mv    param='1000*min(va_lo - vb_lo, vb_hi - va_hi)'
.meas tran droop_mv   param='1000*abs(va_end - va_hi)'
.meas tran idd_ua     param='1e6*idet_avg'

.end
