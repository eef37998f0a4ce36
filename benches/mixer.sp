tanrx5 mixer IF resonance, conversion gain and headroom
* ==============================================================================
* mixer.sp  Mixer IF resonance, conversion gain, currents and VCE
* ==============================================================================

.include sg13g2_stdcell.spice
.include ../ip/mixer.spice
.include ../ip/bias.spice
.include ../ip/bank.spice

.param f_rf      = 5.2e9
.param f_lo      = 4.25e9
.param f_if      = 0.95e9
.param l_tank    = 0.8n
.param l_vi      = 3.0n
.param l_if      = 47n
.param q_coil    = 10
.param lo_dbm    = -3
.param tank_emf  = 0.352
.param t_en      = 1n
.param en_dc     = 1
.param t_start   = 40n
.param t_window  = 20n

.csparam f_rf_c     = {f_rf}
.csparam f_if_c     = {f_if}
.csparam t_start_c  = {t_start}
.csparam t_window_c = {t_window}

* ---- supplies --------------------------------------------------------------------
Vvcc    vcc      0  {vdd}
Vvddl   vddl     0  {vddl}
Vdrv    vddl_drv 0  {vddl}

* ---- enable and code through kit buffers ---------------------------------------
* ngspice takes the DC value for every operating point, so en_dc holds en high
* for .ac and is cleared ahead of the transient, which starts from power-down.
Ven     en_src   0  dc {vddl * en_dc} pwl(0 0 {t_en} 0 {t_en + 100p} {vddl})
Xden    en       en_src    vddl_drv 0  sg13g2_buf_2
Xdb3    b3       vddl_drv  vddl_drv 0  sg13g2_buf_2

* ---- bias cell -------------------------------------------------------------------
* A resistor to vddl stands for the detector's mirror on the idet sink.
Xbias   en vbl vcas vbm vlo idet lsen msen vcc vddl 0  bias
Ridet   vddl     idet  6k

* ---- tank at a middle code, driven like the LNA --------------------------------
* 260 ohm a side with its EMF riding on vdd, so no DC flows in the source. The
* tank swings 0.15 V differential, the top of the calibration tone, where the
* VCE rule applies.
Ltp     vcc      lt_p    {l_tank}
Rtp     lt_p     tankp   {6.2832 * f_rf * l_tank / q_coil}
Ltn     vcc      lt_n    {l_tank}
Rtn     lt_n     tankn   {6.2832 * f_rf * l_tank / q_coil}
Xbank   tankp tankn 0 0 0 b3 0  bank
Vtkp    tk_srcp  0  dc {vdd} sin({vdd} {tank_emf / 2} {f_rf} 0 0 0)
Vtkn    tk_srcn  0  dc {vdd} sin({vdd} {tank_emf / 2} {f_rf} 0 0 180)
Rtkp    tk_srcp  tankp   260
Rtkn    tk_srcn  tankn   260

* ---- LO from 100 ohm differential ------------------------------------------------
* The EMF of a source that delivers P into its matched load is sqrt(8 P R), so
* each side carries sqrt(200 P).
Vlop    lo_srcp  0  dc 0 sin(0 {sqrt(0.2 * 10**(lo_dbm / 10))} {f_lo} 0 0 0)
Vlon    lo_srcn  0  dc 0 sin(0 {sqrt(0.2 * 10**(lo_dbm / 10))} {f_lo} 0 0 180)
Rlop    lo_srcp  lop     50
Rlon    lo_srcn  lon     50

* ---- mixer and its coils ----------------------------------------------------------
Xmix    tankp tankn vdegp vdegn lop lon ifp ifn vbm vlo 0  mixer
Lmp     vdegp    lm_p    {l_vi}
Rmp     lm_p     msen   {6.2832 * f_rf * l_vi / q_coil}
Lmn     vdegn    lm_n    {l_vi}
Rmn     lm_n     msen   {6.2832 * f_rf * l_vi / q_coil}
Lifp    vcc      lif_p   {l_if}
Rifp    lif_p    ifp     {6.2832 * f_if * l_if / q_coil}
Lifn    vcc      lif_n   {l_if}
Rifn    lif_n    ifn     {6.2832 * f_if * l_if / q_coil}

* ---- IF load ----------------------------------------------------------------------
Rload   ifp      ifn     1k
Cload   ifp      ifn     0.2p

* ---- IF probe ----------------------------------------------------------------------
* AC only, for the impedance seen at the IF pair. It carries no DC or transient.
Iprobe  ifn      ifp     dc 0 ac 1

.control
set num_threads=1

* ---- IF resonance ----------------------------------------------------------------
* The resonance is where the reactance of the IF pair changes sign. With the
* 1 kohm load the loaded Q is near 1, so the impedance peak sits some 4 % above
* it and is printed apart.
ac lin 401 0.5e9 1.5e9
let z_if = mag(v(ifp) - v(ifn))
let x_if = imag(v(ifp) - v(ifn))
let n = length(z_if)
let step = real(frequency[1] - frequency[0])
let f_zero = 0
let i = 1
while i < n
  if x_if[i - 1] > 0
    if x_if[i] <= 0
      let f_zero = real(frequency[i - 1]) + step * x_if[i - 1] / (x_if[i - 1] - x_if[i])
    end
  end
  let i = i + 1
end
let if_res_ghz = f_zero / 1e9

* Impedance peak, refined by a parabola through the samples either side
let peak = vecmax(z_if)
let i = 1
let index = 1
while i < n - 1
  if z_if[i] = peak
    let index = i
  end
  let i = i + 1
end
let below = z_if[index - 1]
let above = z_if[index + 1]
let f_peak = real(frequency[index]) + step * 0.5 * (below - above) / (below - 2 * peak + above)
let if_peak_ghz = f_peak / 1e9
let if_peak_ohm = peak
set if_res = $&if_res_ghz
set if_peak_f = $&if_peak_ghz
set if_peak = $&if_peak_ohm
destroy

* ---- conversion transient ------------------------------------------------------
alterparam en_dc = 0
reset
save v(ifp) v(ifn) v(tankp) v(tankn) v(vdegp) v(vdegn) v(xmix.quad_p) v(xmix.quad_n)
+    v(xmix.col_p) v(xmix.col_n)
+    i(lmp) i(lmn) i(lifp) i(lifn)
tran 2p 60n 0 5p
let t_stop = t_start_c + t_window_c

* ---- DFT over whole periods --------------------------------------------------------
* 20 ns holds exactly 19 IF, 104 RF and 85 LO periods.
let v_if   = v(ifp) - v(ifn)
let v_tank = v(tankp) - v(tankn)
let w_if = 2 * pi * f_if_c
let w_rf = 2 * pi * f_rf_c
let if_c   = v_if * cos(w_if * time)
let if_s   = v_if * sin(w_if * time)
let tank_c = v_tank * cos(w_rf * time)
let tank_s = v_tank * sin(w_rf * time)
meas tran if_ci   integ if_c   from=$&t_start_c to=$&t_stop
meas tran if_si   integ if_s   from=$&t_start_c to=$&t_stop
meas tran tank_ci integ tank_c from=$&t_start_c to=$&t_stop
meas tran tank_si integ tank_s from=$&t_start_c to=$&t_stop
let if_amp   = 2 / t_window_c * sqrt(if_ci^2 + if_si^2)
let tank_amp = 2 / t_window_c * sqrt(tank_ci^2 + tank_si^2)
let mixer_gain_db = 20 * log10(if_amp / tank_amp)
let if_mv = 1e3 * if_amp
let tank_mv = 1e3 * tank_amp

* ---- collector currents ------------------------------------------------------------
* The coil currents are the V-I emitter currents and the quad's summed
* collector currents. Beta is above 400, so the base share is left in.
meas tran ivi_p  avg i(lmp)  from=$&t_start_c to=$&t_stop
meas tran ivi_n  avg i(lmn)  from=$&t_start_c to=$&t_stop
meas tran iif_p  avg i(lifp) from=$&t_start_c to=$&t_stop
meas tran iif_n  avg i(lifn) from=$&t_start_c to=$&t_stop
let mixer_ic_ma   = 1e3 * (ivi_p + ivi_n) / 2
let mixer_ic_p_ma = 1e3 * ivi_p
let mixer_ic_n_ma = 1e3 * ivi_n
let quad_ic_ma    = 1e3 * (iif_p + iif_n) / 4

* ---- VCE of the V-I pair and the quad ------------------------------------------
let vce_vip = v(xmix.quad_p) - v(vdegp)
let vce_vin = v(xmix.quad_n) - v(vdegn)
let vce_sw1 = v(xmix.col_p) - v(xmix.quad_p)
let vce_sw2 = v(xmix.col_n) - v(xmix.quad_p)
let vce_sw3 = v(xmix.col_p) - v(xmix.quad_n)
let vce_sw4 = v(xmix.col_n) - v(xmix.quad_n)
meas tran vip_max max vce_vip from=$&t_start_c to=$&t_stop
meas tran vin_max max vce_vin from=$&t_start_c to=$&t_stop
meas tran sw1_max max vce_sw1 from=$&t_start_c to=$&t_stop
meas tran sw2_max max vce_sw2 from=$&t_start_c to=$&t_stop
meas tran sw3_max max vce_sw3 from=$&t_start_c to=$&t_stop
meas tran sw4_max max vce_sw4 from=$&t_start_c to=$&t_stop
meas tran vip_min min vce_vip from=$&t_start_c to=$&t_stop
meas tran vin_min min vce_vin from=$&t_start_c to=$&t_stop
meas tran sw1_min min vce_sw1 from=$&t_start_c to=$&t_stop
meas tran sw2_min min vce_sw2 from=$&t_start_c to=$&t_stop
meas tran sw3_min min vce_sw3 from=$&t_start_c to=$&t_stop
meas tran sw4_min min vce_sw4 from=$&t_start_c to=$&t_stop
let vce_vi_max_v   = max(vip_max, vin_max)
let vce_quad_max_v = max(max(sw1_max, sw2_max), max(sw3_max, sw4_max))
let vce_vi_min_v   = min(vip_min, vin_min)
let vce_quad_min_v = min(min(sw1_min, sw2_min), min(sw3_min, sw4_min))
let vce_max_v = max(vce_vi_max_v, vce_quad_max_v)
let vce_min_v = min(vce_vi_min_v, vce_quad_min_v)

echo "if_res_ghz = $if_res"
echo "if_peak_ghz = $if_peak_f"
echo "if_peak_ohm = $if_peak"
echo "mixer_gain_db = $&mixer_gain_db"
echo "if_mv = $&if_mv"
echo "tank_mv = $&tank_mv"
echo "mixer_ic_ma = $&mixer_ic_ma"
echo "mixer_ic_p_ma = $&mixer_ic_p_ma"
echo "mixer_ic_n_ma = $&mixer_ic_n_ma"
echo "quad_ic_ma = $&quad_ic_ma"
echo "vce_vi_max_v = $&vce_vi_max_v"
echo "vce_quad_max_v = $&vce_quad_max_v"
echo "vce_vi_min_v = $&vce_vi_min_v"
echo "vce_quad_min_v = $&vce_quad_min_v"
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
wrdata mixer_wave.txt v(ifp) v(ifn) v(tankp) v(tankn) v(xmix.quad_p) v(xmix.quad_n) v(xmix.col_p) i(lmp) i(lifp)
.endc

.end
