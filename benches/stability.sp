tanrx5 bias loop gain and phase margin
* ==============================================================================
* stability.sp  Loop gains of the bias core and the current servos
* ==============================================================================

.include ../ip/bias.spice
.include ../ip/lna.spice
.include ../ip/mixer.spice
.include ../ip/detector.spice

.param f_rf      = 5.2e9
.param f_if      = 0.95e9
.param l_bond    = 1.5n
.param l_emitter = 0.3n
.param l_tank    = 0.8n
.param l_vi      = 3.0n
.param l_if      = 47n
.param q_coil    = 10

* ---- supplies and enable ---------------------------------------------------------
Vvcc    vcc     0       {vdd}
Vvddl   vddl    0       {vddl}
Ven     en      0       {vddl}
Vdeten  det_en  0       {vddl}

* ---- bias cell and its loads -------------------------------------------------------
Xbias   en vbl vcas vbm vlo idet lsen msen vcc vddl 0  bias
Xlna    inp inn degp degn tankp tankn calp caln 0 vbl vcas 0  lna
Lbp     rfp     lb_p    {l_bond}
Rbp     lb_p    inp     {6.2832 * f_rf * l_bond / q_coil}
Lbn     rfn     lb_n    {l_bond}
Rbn     lb_n    inn     {6.2832 * f_rf * l_bond / q_coil}
Rsp     rfp     0       50
Rsn     rfn     0       50
Rcalp   calp    0       50
Rcaln   caln    0       50
Lep     degp    le_p    {l_emitter}
Rep     le_p    lsen    {6.2832 * f_rf * l_emitter / q_coil}
Len     degn    le_n    {l_emitter}
Ren     le_n    lsen    {6.2832 * f_rf * l_emitter / q_coil}
Ltp     vcc     lt_p    {l_tank}
Rtp     lt_p    tankp   {6.2832 * f_rf * l_tank / q_coil}
Ltn     vcc     lt_n    {l_tank}
Rtn     lt_n    tankn   {6.2832 * f_rf * l_tank / q_coil}
Xmix    tankp tankn vdegp vdegn lop lon ifp ifn vbm vlo 0  mixer
Lmp     vdegp   lm_p    {l_vi}
Rmp     lm_p    msen    {6.2832 * f_rf * l_vi / q_coil}
Lmn     vdegn   lm_n    {l_vi}
Rmn     lm_n    msen    {6.2832 * f_rf * l_vi / q_coil}
Rlop    lop     0       50
Rlon    lon     0       50
Lifp    vcc     lif_p   {l_if}
Rifp    lif_p   ifp     {6.2832 * f_if * l_if / q_coil}
Lifn    vcc     lif_n   {l_if}
Rifn    lif_n   ifn     {6.2832 * f_if * l_if / q_coil}
Rload   ifp     ifn     1k
Cload   ifp     ifn     0.2p
Xdet    tankp tankn det_en 0 0 0 cmp idet vddl 0  detector

* ---- loop breaks -------------------------------------------------------------------
* Each loop is broken at a link resistor: the core's 0.8 kohm gate link and the
* 0.8 kohm link ahead of each servo's input gate, where a low source drives a gate. A copy of the resistor sees the same voltage, and its
* current is fed back the other way, which leaves the link open. The loop then
* closes only through the L for DC, and the C injects the test signal on the far
* side. One source is driven at a time.
Ecopy   copy_p  0       xbias.error xbias.loop 1
Xcopy   copy_p  copy_m  0     rppd  w=1u   l=3u
Vcopy   copy_m  0       0
Fcancel xbias.loop xbias.error Vcopy 1
Lbreak  xbias.error xbias.loop 1g
Cbreak  xbias.loop  inject  1
Vinject inject  0       dc 0 ac 1

Ecopyl  copyl_p 0       lsen xbias.xsvl.in 1
Xcopyl  copyl_p copyl_m 0     rppd  w=1u   l=3u
Vcopyl  copyl_m 0       0
Fcancl  xbias.xsvl.in lsen Vcopyl 1
Lbreakl lsen xbias.xsvl.in 1g
Cbreakl xbias.xsvl.in injectl 1
Vinjl   injectl 0       dc 0 ac 0

Ecopym  copym_p 0       msen xbias.xsvm.in 1
Xcopym  copym_p copym_m 0     rppd  w=1u   l=3u
Vcopym  copym_m 0       0
Fcancm  xbias.xsvm.in msen Vcopym 1
Lbreakm msen xbias.xsvm.in 1g
Cbreakm xbias.xsvm.in injectm 1
Vinjm   injectm 0       dc 0 ac 0

* At the signoff header's reltol of 1e-4, gmin and source stepping fail at
* ff_cold and only the transient fallback finds the operating point. At 1e-3,
* as in the wake bench, dynamic gmin stepping converges at every corner, and
* vbl moves by 0.7 mV against the fallback's point.
.options reltol=1e-3

.control
set num_threads=1

* ---- core loop -------------------------------------------------------------------
save xbias.error xbias.loop
ac dec 50 1k 10g
let gain = -v(xbias.error) / v(xbias.loop)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac loop_gain_db find gain_db at=1k
meas ac low_phase find phase_deg at=1k
meas ac unity_hz when gain_db=0
meas ac unity_phase find phase_deg when gain_db=0
let phase_margin_deg = 180 + unity_phase
let unity_mhz = unity_hz / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_mhz"
echo "loop_gain_db = $&loop_gain_db"
echo "loop_phase_1khz_deg = $&low_phase"
destroy

* ---- LNA current servo -----------------------------------------------------------
alter @vinject[acmag] = 0
alter @vinjl[acmag] = 1
save lsen xbias.xsvl.in
ac dec 50 1k 10g
let gain = -v(lsen) / v(xbias.xsvl.in)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac loop_gain_db find gain_db at=1k
meas ac unity_hz when gain_db=0
meas ac unity_phase find phase_deg when gain_db=0
let lna_servo_pm_deg = 180 + unity_phase
let lna_servo_unity_mhz = unity_hz / 1e6
let lna_servo_gain_db = loop_gain_db
echo "lna_servo_pm_deg = $&lna_servo_pm_deg"
echo "lna_servo_unity_mhz = $&lna_servo_unity_mhz"
echo "lna_servo_gain_db = $&lna_servo_gain_db"
destroy

* ---- mixer current servo ---------------------------------------------------------
alter @vinjl[acmag] = 0
alter @vinjm[acmag] = 1
save msen xbias.xsvm.in
ac dec 50 1k 10g
let gain = -v(msen) / v(xbias.xsvm.in)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac loop_gain_db find gain_db at=1k
meas ac unity_hz when gain_db=0
meas ac unity_phase find phase_deg when gain_db=0
let mixer_servo_pm_deg = 180 + unity_phase
let mixer_servo_unity_mhz = unity_hz / 1e6
let mixer_servo_gain_db = loop_gain_db
echo "mixer_servo_pm_deg = $&mixer_servo_pm_deg"
echo "mixer_servo_unity_mhz = $&mixer_servo_unity_mhz"
echo "mixer_servo_gain_db = $&mixer_servo_gain_db"
.endc

.end
