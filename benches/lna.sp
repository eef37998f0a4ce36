tanrx5 LNA and tank into the loaded mixer input
* ==============================================================================
* lna.sp  Input match, noise, gain and image response of LNA and tank
* ==============================================================================

.include ../ip/lna.spice
.include ../ip/bank.spice
.include ../ip/mixer.spice
.include ../ip/bias.spice

.param f_rf   = 5.2e9
.param f_if   = 0.95e9
.param l_bond = 1.5n
.param l_emit = 0.3n
.param l_tank = 0.8n
.param l_vi   = 3.0n
.param l_if   = 47n
.param q_coil = 10
.param k0 = 0  k1 = 0  k2 = 0  k3 = 0

.options sparse
.csparam vgate = {vddl}

* ---- supplies ----------------------------------------------------------------
Vvcc   vcc   0  {vdd}
Vvddl  vddl  0  {vddl}

* ---- 100 ohm differential source ---------------------------------------------
* Unit EMF across the two 50 ohm resistors, half on each side
Vsp    src_p  0  dc 0 ac 0.5
Vsn    src_n  0  dc 0 ac 0.5 180
Rsp    src_p  rfp  50
Rsn    src_n  rfn  50
* Reads the circuit's temperature in Celsius, so that the noise figure can refer
* the source's noise to 290 K. A B-source makes no noise.
Btemp  t_probe  0  v = temper

* ---- bond wires and degeneration ---------------------------------------------
Lbp    rfp    lb_p   {l_bond}
Rbp    lb_p   inp    {6.2832 * f_rf * l_bond / q_coil}
Lbn    rfn    lb_n   {l_bond}
Rbn    lb_n   inn    {6.2832 * f_rf * l_bond / q_coil}
Lep    degp   le_p   {l_emit}
Rep    le_p   lsen  {6.2832 * f_rf * l_emit / q_coil}
Len    degn   le_n   {l_emit}
Ren    le_n   lsen  {6.2832 * f_rf * l_emit / q_coil}

* ---- pad capacitance, as in the top level -----------------------------------
Cpadp  inp    0      40f
Cpadn  inn    0      40f

* ---- calibration port idle ---------------------------------------------------
Vcp    cal_p  0  dc 0 ac 0
Vcn    cal_n  0  dc 0 ac 0 180
Rcalp  calp   cal_p  50
Rcaln  caln   cal_n  50

* ---- LNA, tank and bank ------------------------------------------------------
Xlna   inp inn degp degn tankp tankn calp caln mute vbl vcas 0  lna
* The mute is driven as in the top level, by a kit buffer from busy alone.
Xbuf_mute mute busy   vddl 0  sg13g2_buf_2
Vbusy  busy   0  dc 0
Ltp    vcc    lt_p   {l_tank}
Rtp    lt_p   tankp  {6.2832 * f_rf * l_tank / q_coil}
Ltn    vcc    lt_n   {l_tank}
Rtn    lt_n   tankn  {6.2832 * f_rf * l_tank / q_coil}
Xbank  tankp tankn b0 b1 b2 b3 0  bank
Vb0    b0  0  {vddl * k0}
Vb1    b1  0  {vddl * k1}
Vb2    b2  0  {vddl * k2}
Vb3    b3  0  {vddl * k3}

* ---- mixer, LO idle, IF coil and load ----------------------------------------
Xmix   tankp tankn vdegp vdegn lop lon ifp ifn vbm vlo 0  mixer
Lmp    vdegp  lm_p   {l_vi}
Rmp    lm_p   msen  {6.2832 * f_rf * l_vi / q_coil}
Lmn    vdegn  lm_n   {l_vi}
Rmn    lm_n   msen  {6.2832 * f_rf * l_vi / q_coil}
Rlop   lop    0  50
Rlon   lon    0  50
Lifp   vcc    lif_p  {l_if}
Rifp   lif_p  ifp    {6.2832 * f_if * l_if / q_coil}
Lifn   vcc    lif_n  {l_if}
Rifn   lif_n  ifn    {6.2832 * f_if * l_if / q_coil}
Rload  ifp    ifn    1k
Cload  ifp    ifn    0.2p

* ---- bias cell, enabled ------------------------------------------------------
* A resistor to vddl stands for the detector's mirror on the idet sink.
Ven    en     0  {vddl}
Xbias  en vbl vcas vbm vlo idet lsen msen vcc vddl 0  bias
Ridet  vddl   idet  6k

.control
set num_threads=1

* ---- tank peak of every code -------------------------------------------------
* The peak is the largest sample, refined by a parabola through its neighbours.
let code = 0
let best = 0
let error = 1e12
let f_peak = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  alterparam k0 = $&bit0
  alterparam k1 = $&bit1
  alterparam k2 = $&bit2
  alterparam k3 = $&bit3
  reset
  ac lin 401 3e9 8e9
  let response = mag(v(tankp) - v(tankn))
  let peak = vecmax(response)
  let n = length(response)
  let i = 1
  let index = 1
  while i < n - 1
    if response[i] = peak
      let index = i
    end
    let i = i + 1
  end
  let below = response[index - 1]
  let above = response[index + 1]
  let step = frequency[1] - frequency[0]
  let f_code = real(frequency[index]) + real(step) * 0.5 * (below - above) / (below - 2 * peak + above)
  echo code $&code peaks at $&f_code Hz
  if abs(f_code - 5.2e9) < error
    let error = abs(f_code - 5.2e9)
    let best = code
    let f_peak = f_code
  end
  destroy
  let code = code + 1
end

* ---- chosen code -------------------------------------------------------------
let bit0 = best % 2
let bit1 = floor(best / 2) % 2
let bit2 = floor(best / 4) % 2
let bit3 = floor(best / 8) % 2
alterparam k0 = $&bit0
alterparam k1 = $&bit1
alterparam k2 = $&bit2
alterparam k3 = $&bit3
reset

op
let ic_lna_ma = 1e3 * i(lep)
let ic_mix_ma = 1e3 * i(lmp)
let t_source_ratio = (v(t_probe) + 273.15) / 290
set ic_lna = $&ic_lna_ma
set ic_mix = $&ic_mix_ma
set t_ratio = $&t_source_ratio

* ---- match, gain and image at 3.3 and 5.2 GHz --------------------------------
* The source EMF is 1 V, so the matched port voltage is 0.5 V and S11 is
* 2 Vport - 1.
ac lin 20 3.3e9 5.2e9
let n = length(frequency) - 1
let v_tank = v(tankp) - v(tankn)
let v_port = v(rfp) - v(rfn)
let s11_db = db(2 * v_port[n] - 1)
let gain_db = db(2 * v_tank[n])
let image_rejection_db = db(v_tank[n]) - db(v_tank[0])
set s11 = $&s11_db
set gain = $&gain_db
set image = $&image_rejection_db

* ---- noise figure ------------------------------------------------------------
* ngspice holds the source resistors at the circuit's temperature T, so the
* ratio of the output noise to theirs is the noise factor F_T against a source
* at T. The standard noise factor takes the source at 290 K:
* F = 1 + (F_T - 1) T / 290 K, with T in kelvin. The curves below use the same
* function.
define nf_290_db(total, source) 10 * log10(1 + (total^2 / source - 1) * $t_ratio)
noise v(tankp, tankn) vsp lin 1 5.2e9 5.2e9 1
let nf_db = nf_290_db(onoise_spectrum, onoise_rsp^2 + onoise_rsn^2)

let code = best
let f0_ghz = f_peak / 1e9
echo "s11_db = $s11"
echo "nf_db = $&nf_db"
echo "image_rejection_db = $image"
echo "gain_db = $gain"
echo "code = $&code"
echo "f0_ghz = $&f0_ghz"
echo "ic_lna_ma = $ic_lna"
echo "ic_mix_ma = $ic_mix"

* ---- datasheet curves ----------------------------------------------------------
* S11 and noise figure from 4.7 to 5.7 GHz at the chosen code, written to the run
* folder for doc/plots.py. The noise run leaves its integrated plot current, so
* the spectrum is the previous plot.
ac lin 41 4.7e9 5.7e9
let s11_curve_db = db(2 * (v(rfp) - v(rfn)) - 1)
wrdata lna_s11.txt s11_curve_db
noise v(tankp, tankn) vsp lin 41 4.7e9 5.7e9 1
setplot previous
let nf_curve_db = nf_290_db(onoise_spectrum, onoise_rsp^2 + onoise_rsn^2)
wrdata lna_nf.txt nf_curve_db

* ---- forced code -------------------------------------------------------------
* force has no path to the mute, so with busy low the port stays open at a
* forced code.
op
let mute_forced_v = v(mute)
echo "mute_forced_v = $&mute_forced_v"

* ---- antenna mute ------------------------------------------------------------
* Port and tone to the tank at 5.2 GHz, mute off and on. The tone's source has
* the same unit EMF as the port's. Each ac run opens a new plot, so the levels
* are carried in variables.
ac lin 1 5.2e9 5.2e9
let level = db(2 * (v(tankp) - v(tankn)))
set rf_open = $&level
alter @vbusy[dc] = $&vgate
ac lin 1 5.2e9 5.2e9
let level = db(2 * (v(tankp) - v(tankn)))
set rf_muted = $&level
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vcp[acmag] = 0.5
alter @vcn[acmag] = 0.5
ac lin 1 5.2e9 5.2e9
let level = db(2 * (v(tankp) - v(tankn)))
set tone_muted = $&level
alter @vbusy[dc] = 0
ac lin 1 5.2e9 5.2e9
let level = db(2 * (v(tankp) - v(tankn)))
set tone_open = $&level
let mute_rf_db = $rf_muted - $rf_open
let mute_tone_db = $tone_muted - $tone_open
echo "mute_rf_db = $&mute_rf_db"
echo "mute_tone_db = $&mute_tone_db"
.endc

.end
