* ==============================================================================
* tanrx5.spice  Front end top level with coils, buffers and logic
* ==============================================================================

.subckt tanrx5 rfp rfn calp caln lop lon ifp ifn en clk force fcode0 fcode1
+ fcode2 fcode3 busy vcc vddl gnd

* ---- coil values -------------------------------------------------------------
* Every coil and bond wire is a lumped L with the series R of a Q of 10 where
* it works. shift moves the tank resonance, in percent, through its inductance.
.param f_rf      = 5.2e9
.param f_if      = 0.95e9
.param l_bond    = 1.5n
.param l_emitter = 0.3n
.param l_tank    = '0.8n/(1+shift/100)**2'
.param l_vi      = 3.0n
.param l_if      = 47n
.param q_coil    = 10

* ---- input bond wires ----------------------------------------------------------
Lbp   rfp     lb_p    {l_bond}
Rbp   lb_p    inp     {6.2832 * f_rf * l_bond / q_coil}
Lbn   rfn     lb_n    {l_bond}
Rbn   lb_n    inn     {6.2832 * f_rf * l_bond / q_coil}

* ---- pad capacitance --------------------------------------------------------------
* The kit's bondpad model has no capacitance. 40 fF a pad is an estimate for an
* unshielded pad on the top metals, placed at the die side of the bond wire.
Cpadp inp     gnd     40f   $ pad estimate
Cpadn inn     gnd     40f   $ pad estimate
Cpadl lop     gnd     40f   $ pad estimate
Cpadm lon     gnd     40f   $ pad estimate

* ---- LNA and its degeneration --------------------------------------------------
Xlna  inp inn degp degn tankp tankn calp caln mute vbl vcas gnd  lna
Lep   degp    le_p    {l_emitter}
Rep   le_p    lsen    {6.2832 * f_rf * l_emitter / q_coil}
Len   degn    le_n    {l_emitter}
Ren   le_n    lsen    {6.2832 * f_rf * l_emitter / q_coil}

* ---- tank --------------------------------------------------------------------------
Ltp   vcc     lt_p    {l_tank}
Rtp   lt_p    tankp   {6.2832 * f_rf * l_tank / q_coil}
Ltn   vcc     lt_n    {l_tank}
Rtn   lt_n    tankn   {6.2832 * f_rf * l_tank / q_coil}
Xbank tankp tankn b0 b1 b2 b3 gnd  bank

* ---- mixer and its coils -----------------------------------------------------------
Xmix  tankp tankn vdegp vdegn lop lon ifp ifn vbm vlo gnd  mixer
Lmp   vdegp   lm_p    {l_vi}
Rmp   lm_p    msen    {6.2832 * f_rf * l_vi / q_coil}
Lmn   vdegn   lm_n    {l_vi}
Rmn   lm_n    msen    {6.2832 * f_rf * l_vi / q_coil}
Lifp  vcc     lif_p   {l_if}
Rifp  lif_p   ifp     {6.2832 * f_if * l_if / q_coil}
Lifn  vcc     lif_n   {l_if}
Rifn  lif_n   ifn     {6.2832 * f_if * l_if / q_coil}

* ---- bias and detector -------------------------------------------------------------
Xbias en vbl vcas vbm vlo idet lsen msen vcc vddl gnd  bias
Xdet  tankp tankn det_en sel trk clk cmp idet vddl gnd  detector

* ---- calibration logic -----------------------------------------------------------
* The bench includes either the co-simulated logic or its routed gates.
Xlogic clk en cmp force fcode0 fcode1 fcode2 fcode3 l_b0 l_b1 l_b2 l_b3 l_sel l_trk
+      l_det_en l_busy vddl gnd  cal_logic

* ---- output buffers ----------------------------------------------------------------
Xbuf_b0   b0      l_b0      vddl gnd  sg13g2_buf_2
Xbuf_b1   b1      l_b1      vddl gnd  sg13g2_buf_2
Xbuf_b2   b2      l_b2      vddl gnd  sg13g2_buf_2
Xbuf_b3   b3      l_b3      vddl gnd  sg13g2_buf_2
Xbuf_sel  sel     l_sel     vddl gnd  sg13g2_buf_2
Xbuf_trk  trk     l_trk     vddl gnd  sg13g2_buf_2
Xbuf_det  det_en  l_det_en  vddl gnd  sg13g2_buf_2
Xbuf_busy busy    l_busy    vddl gnd  sg13g2_buf_2

* ---- antenna mute ------------------------------------------------------------------
* The pads are shorted while busy is high, with force high or low. The search
* runs after every rising edge of en, so reception at a forced code starts when
* busy falls.
Xbuf_mute mute    l_busy    vddl gnd  sg13g2_buf_2

.ends tanrx5
