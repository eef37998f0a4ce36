* ==============================================================================
* lna.spice  Differential cascode LNA with emitter degeneration
* ==============================================================================

.subckt lna inp inn degp degn outp outn calp caln mute vbl vcas gnd

* ---- input pair and cascode --------------------------------------------------
Xq1p   cp    bp    degp  gnd  npn13G2 Nx=4   $ 2.5 mA, 0.6 mA a unit near peak fT
Xq1n   cn    bn    degn  gnd  npn13G2 Nx=4   $ 2.5 mA, 0.6 mA a unit near peak fT
Xq2p   outp  vcas  cp    gnd  npn13G2 Nx=4   $ same density as the input device
Xq2n   outn  vcas  cn    gnd  npn13G2 Nx=4   $ same density as the input device

* ---- input network -----------------------------------------------------------
* DC block 1.0 pF, bottom plate on the pad side. The base settles with a time
* constant of 1.9 ns or less at every corner
Xblkp  bp    inp   cap_cmim  w=26u   l=26u
Xblkn  bn    inn   cap_cmim  w=26u   l=26u
* Input-to-emitter 0.26 pF sets the real part with Le, Lb and the pad. It sits
* ahead of the DC block, so it needs no charge at enable and does not shunt rb.
Xinep  inp   degp  cap_cmim  w=13u   l=13u
Xinen  inn   degn  cap_cmim  w=13u   l=13u

* ---- base feed ---------------------------------------------------------------
* 1.5 kohm, a quarter of the replica's feed in the bias cell
Xrbp   vbl   bp    gnd  rppd  w=1u  l=5.6u
Xrbn   vbl   bn    gnd  rppd  w=1u  l=5.6u

* ---- calibration coupling ----------------------------------------------------
* 18 fF. The wake bench's tone, 0.485 V peak from 50 ohm a side (0.97 V peak
* differential EMF), gives about 0.13 V peak differential at the tank at the best
* code at tt with the mute on
Xcalp  bp    calp  cap_cmim  w=3.4u  l=3.4u
Xcaln  bn    caln  cap_cmim  w=3.4u  l=3.4u

* ---- antenna mute ------------------------------------------------------------
* Shorts the pads while the tone is injected, so a received signal that beats
* with the tone cannot move the search. About 6 ohm across the port takes the
* signal at the tank down by 25 to 29 dB and the tone by 8 to 9 dB over the
* corners. The gate is fed through 5 kohm, so its edge kicks the pads over
* about 1 ns instead of 0.1 ns.
Xmute  inp   mgate inn   gnd  sg13_lv_nmos  w=120u  l=0.13u  ng=12  as=25.8p  ad=22.8p  ps=25.16u  pd=4.56u  $ about 6 ohm across the port
Xrmg   mute  mgate gnd   rppd  w=0.5u  l=9.6u

* ---- cascode base bypass -----------------------------------------------------
* 1.5 pF, 20 ohm at 5.2 GHz for the common mode
Xbyp   vcas  gnd   cap_cmim  w=32u   l=32u

* ---- wire estimates ----------------------------------------------------------

.ends lna
