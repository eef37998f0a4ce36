tanrx5 wake-up, calibration and conversion gain
* ==============================================================================
* wake.sp  Whole front end from enable to calibrated gain
* ==============================================================================

.include ../ip/tanrx5.spice
.include ../ip/cal_logic_cosim.spice
.include ../ip/lna.spice
.include ../ip/bank.spice
.include ../ip/mixer.spice
.include ../ip/bias.spice
.include ../ip/detector.spice

.param vdd       = 2.5
.param vddl      = 1.2
.param shift     = 0
.param f_rf      = 5.2e9
.param f_lo      = 4.25e9
.param rf_dbm    = -40
.param lo_dbm    = -3
* The tone reaches the tank 9.1 dB down while the mute shorts the port, and is
* set for about 0.13 V at the tank at the best code at tt. The forced sweep runs
* after the search, with busy low and the port open, so it drives the tone
* 9.1 dB lower for the same tank swing.
.param tone_emf    = 0.97
.param tone_forced = 0.35
* en and the forced codes change 2.5 ns from every clock edge. Bench edges that
* coincide with clock edges can lose an event in the logic's bridges. en_late = 1
* moves en to 0.1 ns after the clock edge at 10 ns, the latest start that the
* synchronizer allows.
.param en_late   = 0
.param t_en      = {2.5n+en_late*7.6n}
.param t_code    = 6n
* The forced sweep holds code 0 for t_tone more, because the tone turns on with
* force and takes about 10 ns to settle.
.param t_tone    = 10n
* en_drop = 1 drops en for 30 ns at code 7 of the first search. rf_beat = 1
* moves the RF 5 MHz above the tone and starts it rf_phase degrees from it.
* sweep_only = 1 starts the forced sweep 60 ns after en, ahead of the search's
* end, for a run that only needs the tone's peaks at every code (the VCE rows).
.param en_drop   = 0
.param rf_beat   = 0
.param rf_phase  = 180
.param sweep_only = 0
.param t_drop    = 't_en + 200n'
.param t_last_en = 't_en + en_drop * 230n'
.param t_sweep   = 'sweep_only > 0.5 ? t_last_en + 60n : t_last_en + 415n + en_late * 2.4n'
* The run ends 0.6 ns after the bench's code sources roll over, which is ahead
* of the roll-over reaching the bank through the logic and clear of any clock
* edge. An end time on an edge can leave a last step of zero length.
.param t_stop    = 't_sweep + t_tone + 16 * t_code + 0.6n'
.csparam t_last_en = 't_last_en'
.csparam sweep_only = 'sweep_only'

* ---- supplies --------------------------------------------------------------------
Vvcc   vcc   0  {vdd}
Vvddl  vddl  0  {vddl}

* ---- RF and LO from 100 ohm differential ----------------------------------------
* The EMF of a source that delivers P into its matched load is sqrt(8 P R).
.param rf_emf = 'sqrt(8 * 100 * 1e-3 * 10**(rf_dbm / 10))'
.param lo_emf = 'sqrt(8 * 100 * 1e-3 * 10**(lo_dbm / 10))'
* The RF stops when the forced sweep starts, so the sweep sees the tone alone.
Brf    rf_src  0  v = '{rf_emf / 2} * sin(6.2832 * ({f_rf} + {rf_beat} * 5e6) * time + {rf_beat} * {rf_phase} * 3.1416 / 180) * (time < {t_sweep} ? 1 : 0)'
Erf    rf_inv  0  rf_src 0 -1
Rrfp   rf_src  rfp  50
Rrfn   rf_inv  rfn  50
Vlo    lo_src  0  dc 0 sin(0 {lo_emf / 2} {f_lo})
Elo    lo_inv  0  lo_src 0 -1
Rlop   lo_src  lop  50
Rlon   lo_inv  lon  50

* ---- synthesizer tone --------------------------------------------------------------
* The synthesizer injects while busy or force is high, through 50 ohm a side.
* Its output stage turns on and off with a 2 ns time constant.
Btctl  tctl_src  0  v = 'min(1, v(busy) / {vddl} + {tone_forced} * v(force) / {vddl} * max(0, 1 - v(busy) / {vddl}))'
Rtctl  tctl_src  tctl  2k
Ctctl  tctl      0     1p
Btone  tone_p  0  v = '{tone_emf / 2} * sin(6.2832 * {f_rf} * time) * v(tctl)'
Etone  tone_n  0  tone_p 0 -1
Rcalp  tone_p  calp  50
Rcaln  tone_n  caln  50

* ---- enable, clock and code override ---------------------------------------------
* Each bench driver is a 100 ps edge behind 200 ohm, about a kit buffer's drive.
Ven    en_src    0  pwl(0 0 {t_en} 0 {t_en + 100p} {vddl} {t_drop} {vddl} {t_drop + 100p} {vddl * (1 - en_drop)}
+                       {t_drop + 30n} {vddl * (1 - en_drop)} {t_drop + 30.1n} {vddl})
Vclk   clk_src   0  pulse(0 {vddl} 0 100p 100p 4.9n 10n)
Vforce force_src 0  pwl(0 0 {t_sweep} 0 {t_sweep + 100p} {vddl})
Vf0    f0_src    0  pulse(0 {vddl} {t_sweep + t_tone + 1 * t_code} 100p 100p {1 * t_code - 100p} {2 * t_code})
Vf1    f1_src    0  pulse(0 {vddl} {t_sweep + t_tone + 2 * t_code} 100p 100p {2 * t_code - 100p} {4 * t_code})
Vf2    f2_src    0  pulse(0 {vddl} {t_sweep + t_tone + 4 * t_code} 100p 100p {4 * t_code - 100p} {8 * t_code})
Vf3    f3_src    0  pulse(0 {vddl} {t_sweep + t_tone + 8 * t_code} 100p 100p {8 * t_code - 100p} {16 * t_code})
Rden   en_src    en      200
Rdclk  clk_src   clk     200
Rdfrc  force_src force   200
Rdf0   f0_src    fcode0  200
Rdf1   f1_src    fcode1  200
Rdf2   f2_src    fcode2  200
Rdf3   f3_src    fcode3  200

* ---- front end and its IF load -----------------------------------------------------
Xtop   rfp rfn calp caln lop lon ifp ifn en clk force fcode0 fcode1 fcode2 fcode3
+      busy vcc vddl 0  tanrx5
Rload  ifp  ifn  1k
Cload  ifp  ifn  0.2p

.save v(ifp) v(ifn) v(xtop.tankp) v(xtop.tankn) v(busy) v(force) v(en)
+     v(xtop.b0) v(xtop.b1) v(xtop.b2) v(xtop.b3) v(xtop.cmp) v(xtop.trk) v(xtop.sel)
+     i(vvcc) i(vvddl) l.xtop.ltp#branch l.xtop.ltn#branch l.xtop.lifp#branch l.xtop.lifn#branch
+     v(xtop.xlna.cp) v(xtop.xlna.cn) v(xtop.degp) v(xtop.degn)
+     v(xtop.xmix.quad_p) v(xtop.xmix.quad_n) v(xtop.vdegp) v(xtop.vdegn)
+     v(xtop.xmix.col_p) v(xtop.xmix.col_n)

* reltol 1e-3 halves the CPU time of a wake run against 1e-4, with the step
* still held to 5 ps, about 38 points a period at 5.2 GHz. minbreak merges a
* logic event with a time point that lands within 0.1 ps of it, which
* otherwise can stop the run with a time step too small. The looser vntol and
* abstol left the tank and IF amplitudes unchanged to four digits in a 60 ns
* comparison and save 5 % of the iterations. KLU is not used, because its
* power-down operating point failed at ss_hot where the default solver's holds.
.options reltol=1e-3 vntol=1e-5 abstol=1e-10 minbreak=1e-13
.param t_max = 5p
.tran 2p {t_stop} 0 {t_max}
.control
run

* ---- largest VCE of the signal-path NPNs once biased ---------------------------
* From 60 ns after the last enable edge to the end, tone and forced sweep included.
let vce_in   = max(v(xtop.xlna.cp) - v(xtop.degp), v(xtop.xlna.cn) - v(xtop.degn))
let vce_cas  = max(v(xtop.tankp) - v(xtop.xlna.cp), v(xtop.tankn) - v(xtop.xlna.cn))
let vce_vi   = max(v(xtop.xmix.quad_p) - v(xtop.vdegp), v(xtop.xmix.quad_n) - v(xtop.vdegn))
let vce_quad = max(max(v(xtop.xmix.col_p), v(xtop.xmix.col_n)) - v(xtop.xmix.quad_p),
+                  max(v(xtop.xmix.col_p), v(xtop.xmix.col_n)) - v(xtop.xmix.quad_n))
let vce_all  = max(max(vce_in, vce_cas), max(vce_vi, vce_quad))
let t_from   = t_last_en + 60n
meas tran vce_max_v max vce_all from=$&t_from
meas tran vce_lna_in_v max vce_in from=$&t_from
meas tran vce_cascode_v max vce_cas from=$&t_from
meas tran vce_vi_v max vce_vi from=$&t_from
meas tran vce_quad_v max vce_quad from=$&t_from
let vce_low  = min(min(min(v(xtop.xlna.cp) - v(xtop.degp), v(xtop.xlna.cn) - v(xtop.degn)),
+                    min(v(xtop.tankp) - v(xtop.xlna.cp), v(xtop.tankn) - v(xtop.xlna.cn))),
+                min(min(v(xtop.xmix.quad_p) - v(xtop.vdegp), v(xtop.xmix.quad_n) - v(xtop.vdegn)),
+                    min(min(v(xtop.xmix.col_p), v(xtop.xmix.col_n)) - v(xtop.xmix.quad_p),
+                        min(v(xtop.xmix.col_p), v(xtop.xmix.col_n)) - v(xtop.xmix.quad_n))))
meas tran vce_min_v min vce_low from=$&t_from

wrdata wake.txt v(ifp) v(ifn) v(xtop.tankp) v(xtop.tankn) v(busy) v(force) v(en)
+ v(xtop.b0) v(xtop.b1) v(xtop.b2) v(xtop.b3) v(xtop.cmp) v(xtop.trk) v(xtop.sel)
+ i(vvcc) i(vvddl) l.xtop.ltp#branch l.xtop.ltn#branch l.xtop.lifp#branch l.xtop.lifn#branch
rusage traniter tranpoints
echo "sweep_only = $&sweep_only"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
