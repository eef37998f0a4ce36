tanrx5 bias start-up with its loads
* ==============================================================================
* startup.sp  Bias start-up from power-down into the LNA, mixer and detector
* ==============================================================================

.include sg13g2_stdcell.spice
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
.param t_en      = 5n

* ---- supplies ------------------------------------------------------------------
Vvcc    vcc     0       {vdd}
Vvddl   vddl    0       {vddl}

* ---- enable through a kit buffer -----------------------------------------------
Ven     en_src  0       PWL(0 0 {t_en} 0 {t_en + 100p} {vddl})
Xbuf_en en      en_src  vddl 0  sg13g2_buf_2
Xbuf_de det_en  en_src  vddl 0  sg13g2_buf_2

* ---- bias cell -----------------------------------------------------------------
Xbias   en vbl vcas vbm vlo idet lsen msen vcc vddl 0  bias

* ---- LNA with its ports and coils ------------------------------------------------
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

* ---- tank, centre-tapped to vcc -------------------------------------------------
* The tank halves carry the LNA collector currents.
Ltp     vcc     lt_p    {l_tank}
Rtp     lt_p    tankp   {6.2832 * f_rf * l_tank / q_coil}
Ltn     vcc     lt_n    {l_tank}
Rtn     lt_n    tankn   {6.2832 * f_rf * l_tank / q_coil}

* ---- mixer with its coils and IF load ---------------------------------------------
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

* ---- detector, idle --------------------------------------------------------------
Xdet    tankp tankn det_en 0 0 0 cmp idet vddl 0  detector

* ---- settling ----------------------------------------------------------------------
* Each current or voltage is compared with its value at the end of the run; the
* last time it leaves a 1 % band counts.
.control
set num_threads=1
save i(Ltp) i(Ltn) i(Lifp) i(Lifn) v(xdet.lowpass) vcas vlo tankp xlna.cp degp xmix.quad_p vdegp ifp xmix.col_p
tran 10p 150n
let ilna  = 0.5 * (i(Ltp) + i(Ltn))
let imix  = 0.5 * (i(Lifp) + i(Lifn))
let vdet  = v(xdet.lowpass)
meas tran lna_end  avg ilna from=140n to=150n
meas tran mix_end  avg imix from=140n to=150n
meas tran det_end  avg vdet from=140n to=150n
let elna = abs(ilna / lna_end - 1)
let emix = abs(imix / mix_end - 1)
let edet = abs(vdet / det_end - 1)
meas tran lna_last when elna=0.01 cross=last
meas tran mix_last when emix=0.01 cross=last
meas tran det_last when edet=0.01 cross=last
let lna_settle_ns = (lna_last - 5n) * 1e9
let mixer_settle_ns = (mix_last - 5n) * 1e9
let det_settle_ns = (det_last - 5n) * 1e9
let settle = max(max(lna_last, mix_last), det_last)
let settle_ns = (settle - 5n) * 1e9
let lna_ic_ma = lna_end * 1e3
let mixer_ic_ma = mix_end * 1e3
let det_idle_v = det_end

* bias voltages and VCE at the end of the run
let vce_cascode = v(tankp) - v(xlna.cp)
let vce_input   = v(xlna.cp) - v(degp)
let vce_quad    = v(xmix.col_p) - v(xmix.quad_p)
let vce_vi      = v(xmix.quad_p) - v(vdegp)
meas tran vcas_v     avg v(vcas)     from=140n to=150n
meas tran vlo_v      avg v(vlo)      from=140n to=150n
meas tran cascode_v  avg vce_cascode from=140n to=150n
meas tran input_v    avg vce_input   from=140n to=150n
meas tran quad_v     avg vce_quad    from=140n to=150n
meas tran vi_v       avg vce_vi      from=140n to=150n
let vce_max_v = max(max(cascode_v, input_v), max(quad_v, vi_v))

echo "lna_settle_ns = $&lna_settle_ns"
echo "mixer_settle_ns = $&mixer_settle_ns"
echo "det_settle_ns = $&det_settle_ns"
echo "settle_ns = $&settle_ns"
echo "lna_ic_ma = $&lna_ic_ma"
echo "mixer_ic_ma = $&mixer_ic_ma"
echo "det_idle_v = $&det_idle_v"
echo "vcas_v = $&vcas_v"
echo "vlo_v = $&vlo_v"
echo "vce_cascode_v = $&cascode_v"
echo "vce_input_v = $&input_v"
echo "vce_quad_v = $&quad_v"
echo "vce_vi_v = $&vi_v"
echo "vce_max_v = $&vce_max_v"
.endc

.end
