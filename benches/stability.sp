tanrx5 bias loop gain and phase margin
* ==============================================================================
* stability.sp  Loop gain of the bias core, broken at the loop amplifier's gate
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
.param l_vi      = 3.7n
.param l_if      = 71n
.param q_coil    = 10

* ---- supplies and enable ---------------------------------------------------------
Vvcc    vcc     0       {vdd}
Vvddl   vddl    0       {vddl}
Ven     en      0       {vddl}
Vdeten  det_en  0       {vddl}

* ---- bias cell and its loads -------------------------------------------------------
Xbias   en vbl vcas vbm vlo idet vcc vddl 0  bias
Xlna    inp inn degp degn tankp tankn calp caln 0 vbl vcas vcc 0  lna
Lbp     rfp     lb_p    {l_bond}
Rbp     lb_p    inp     {6.2832 * f_rf * l_bond / q_coil}
Lbn     rfn     lb_n    {l_bond}
Rbn     lb_n    inn     {6.2832 * f_rf * l_bond / q_coil}
Rsp     rfp     0       50
Rsn     rfn     0       50
Rcalp   calp    0       50
Rcaln   caln    0       50
Lep     degp    le_p    {l_emitter}
Rep     le_p    0       {6.2832 * f_rf * l_emitter / q_coil}
Len     degn    le_n    {l_emitter}
Ren     le_n    0       {6.2832 * f_rf * l_emitter / q_coil}
Ltp     vcc     lt_p    {l_tank}
Rtp     lt_p    tankp   {6.2832 * f_rf * l_tank / q_coil}
Ltn     vcc     lt_n    {l_tank}
Rtn     lt_n    tankn   {6.2832 * f_rf * l_tank / q_coil}
Xmix    tankp tankn vdegp vdegn lop lon ifp ifn vbm vlo 0  mixer
Lmp     vdegp   lm_p    {l_vi}
Rmp     lm_p    0       {6.2832 * f_rf * l_vi / q_coil}
Lmn     vdegn   lm_n    {l_vi}
Rmn     lm_n    0       {6.2832 * f_rf * l_vi / q_coil}
Rlop    lop     0       50
Rlon    lon     0       50
Lifp    vcc     lif_p   {l_if}
Rifp    lif_p   ifp     {6.2832 * f_if * l_if / q_coil}
Lifn    vcc     lif_n   {l_if}
Rifn    lif_n   ifn     {6.2832 * f_if * l_if / q_coil}
Rload   ifp     ifn     1k
Cload   ifp     ifn     0.2p
Xdet    tankp tankn det_en 0 0 0 cmp idet vddl 0  detector

* ---- loop break ----------------------------------------------------------------------
* The cell links the loop amplifier's gate (loop) to the core's high-impedance node
* (error) through a 0.8 kohm rppd. A copy of that resistor sees the same voltage, and
* its current is fed back the other way, which leaves the link open. The loop then
* closes only through the L for DC, and the C injects the test signal at the gate.
Ecopy   copy_p  0       xbias.error xbias.loop 1
Xcopy   copy_p  copy_m  0     rppd  w=1u   l=3u
Vcopy   copy_m  0       0
Fcancel xbias.loop xbias.error Vcopy 1
Lbreak  xbias.error xbias.loop 1g
Cbreak  xbias.loop  inject  1
Vinject inject  0       dc 0 ac 1

.control
set num_threads=1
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
.endc

.end
