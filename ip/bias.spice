* ==============================================================================
* bias.spice  Bias cell with enable, replicas and cascode stacks
* ==============================================================================

.subckt bias en vbl vcas vbm vlo idet vcc vddl gnd

* ---- enable inverters ---------------------------------------------------------
xpi1  enb     en      vddl  vddl  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ fast edge into the clamps
xni1  enb     en      gnd   gnd   sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xpi2  enable  enb     vddl  vddl  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ feeds the two stack feet
xni2  enable  enb     gnd   gnd   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ---- core ----------------------------------------------------------------------
* The core current is the reference device's VGS over xr1. Both rise at ss and fall
* at ff, so the current follows the corners far less than a VBE or delta-VBE over
* rppd, which would carry the resistor's full 10 % spread into the stages.
xp0   gate    gate    vddl  vddl  sg13_lv_pmos w=24u  l=0.5u  ng=6  as=5.16p  ad=5.16p  ps=30.6u pd=30.6u  $ unit of 60 uA
xp1   sense   gate    vddl  vddl  sg13_lv_pmos w=24u  l=0.5u  ng=6  as=5.16p  ad=5.16p  ps=30.6u pd=30.6u
xp2   error   gate    vddl  vddl  sg13_lv_pmos w=24u  l=0.5u  ng=6  as=5.16p  ad=5.16p  ps=30.6u pd=30.6u
xp3   mirror  gate    vddl  vddl  sg13_lv_pmos w=24u  l=0.5u  ng=6  as=5.16p  ad=5.16p  ps=30.6u pd=30.6u
xr1   sense   gnd     gnd   rppd  w=1u   l=27.2u                                                        $ 7.1 kohm, 0.43 V at 60 uA
xn1   error   sense   gnd   gnd   sg13_lv_nmos w=8u   l=1u    ng=1  as=2.72p  ad=2.72p  ps=16.7u pd=16.7u  $ moderate inversion, L for matching
xmn   gate    loop    msrc  gnd   sg13_lv_nmos w=6u   l=1u    ng=1  as=2.04p  ad=2.04p  ps=12.7u pd=12.7u  $ loop amplifier
xrlk  error   loop    gnd   rppd  w=1u   l=3u                                                           $ 0.8 kohm gate link, the loop's break point
xnms  msrc    enable  gnd   gnd   sg13_lv_nmos w=6u   l=0.13u ng=2  as=1.59p  ad=1.59p  ps=10.1u pd=10.1u  $ 10 mV at 60 uA
xcc   error   zero    cap_cmim w=45u l=45u                                                               $ 3 pF dominant pole
xrz   zero    gnd     gnd   rppd  w=1u   l=1.5u                                                         $ 460 ohm, zero near the crossover
xqm   mirror  mirror  gnd   gnd   npn13G2 Nx=3                                                            $ reference of every NPN sink

* ---- start-up ------------------------------------------------------------------
* running is low until the core carries about a fifth of its current. While it is low
* the kick charges the loop's high-impedance node and pulls the replica gate down.
* Pulling the core's PMOS gates down instead makes xn1 sink the excess and stalls the
* loop. xnsd has its gate tied high, because an en-driven gate there couples enough
* charge into running to hold the kick off for several ns.
xpsd  running gate    vddl  vddl  sg13_lv_pmos w=6u   l=0.5u  ng=1  as=2.04p  ad=2.04p  ps=12.7u pd=12.7u  $ quarter of the core current
xnsd  running vddl    gnd   gnd   sg13_lv_nmos w=0.3u l=10u   ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ about 3 uA
xpse  error   enb     kicksrc vddl sg13_lv_pmos w=8u   l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.7u pd=16.7u
xpsu  kicksrc running vddl  vddl  sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ 3 pF to 0.5 V in about 2 ns
xpst  start   running vddl  vddl  sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xnst  start   running gnd   gnd   sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xnsr  rgate   start   rpull gnd   sg13_lv_nmos w=1u   l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ no deeper than the operating gate
xnse  rpull   enable  gnd   gnd   sg13_lv_nmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

* ---- replica mirror ------------------------------------------------------------
xqgr  rgate   mirror  gnd   gnd   npn13G2 Nx=12                                                           $ four times the core current
xpgr  rgate   rgate   vddl  vddl  sg13_lv_pmos w=120u l=0.6u  ng=24 as=24.2p  ad=24.2p  ps=140u  pd=140u
xprl  vbl     rgate   vddl  vddl  sg13_lv_pmos w=320u l=0.6u  ng=64 as=61.6p  ad=61.6p  ps=350u  pd=350u   $ saturated at 0.24 V, ss_cold
xprm  vbm     rgate   vddl  vddl  sg13_lv_pmos w=320u l=0.6u  ng=64 as=61.6p  ad=61.6p  ps=350u  pd=350u   $ saturated at 0.24 V, ss_cold

* ---- replicas ------------------------------------------------------------------
* Each replica's collector is its base feed node, so it runs at VCE = vbl (0.85 to
* 0.91 V) and cooler than its stage. The emitter resistors are four times the DC
* resistance of the stage's emitter coil (0.98 and 12.1 ohm at a Q of 10).
xql   vbl     basel   reml  gnd   npn13G2 Nx=1
xrel  reml    gnd     gnd   rppd  w=44u l=0.4u                                                          $ 3.9 ohm
xrl1  vbl     rl1     gnd   rppd  w=1u l=5.6u                                                           $ four times the LNA base feed
xrl2  rl1     rl2     gnd   rppd  w=1u l=5.6u
xrl3  rl2     rl3     gnd   rppd  w=1u l=5.6u
xrl4  rl3     basel   gnd   rppd  w=1u l=5.6u
xqv   vbm     basem   remm  gnd   npn13G2 Nx=1
xrev  remm    gnd     gnd   rppd  w=4u  l=0.48u                                                         $ 48.6 ohm
xrm1  vbm     rm1     gnd   rppd  w=1u l=7.5u                                                           $ four times the V-I base feed
xrm2  rm1     rm2     gnd   rppd  w=1u l=7.5u
xrm3  rm2     rm3     gnd   rppd  w=1u l=7.5u
xrm4  rm3     basem   gnd   rppd  w=1u l=7.5u

* ---- detector sink -------------------------------------------------------------
xqid  idet    mirror  gnd   gnd   npn13G2 Nx=5                                                            $ 100 uA

* ---- cascode stack -------------------------------------------------------------
* VBE multiplier of 1.4 on a diode: 2 VBE + 0.35 V with a low output impedance
xrtc  vcc     vcas    gnd   rppd  w=1u   l=13.7u                                                        $ 3.6 kohm, about 0.13 mA
xqmc  vcas    mulc    footc gnd   npn13G2 Nx=1
xrac  vcas    mulc    gnd   rppd  w=0.5u l=30.9u                                                        $ 16 kohm
xrbc  mulc    footc   gnd   rppd  w=0.5u l=77.6u                                                        $ 40 kohm
xqdc  footc   footc   swc   gnd   npn13G2 Nx=1
xqfc  swc     basec   gnd   gnd   npn13G2 Nx=1                                                            $ foot switch
xrfc  enable  basec   gnd   rppd  w=0.5u l=67.8u                                                        $ 35 kohm, forced beta near 20
xcbc  vcas    gnd     cap_cmim w=26u l=26u                                                               $ 1 pF bypass

* ---- quad stack ----------------------------------------------------------------
xrto  vcc     vlo     gnd   rppd  w=1u   l=13.7u                                                        $ 3.6 kohm, about 0.13 mA
xqmo  vlo     mulo    footo gnd   npn13G2 Nx=1
xrao  vlo     mulo    gnd   rppd  w=0.5u l=30.9u                                                        $ 16 kohm
xrbo  mulo    footo   gnd   rppd  w=0.5u l=77.6u                                                        $ 40 kohm
xqdo  footo   footo   swo   gnd   npn13G2 Nx=1
xqfo  swo     baseo   gnd   gnd   npn13G2 Nx=1                                                            $ foot switch
xrfo  enable  baseo   gnd   rppd  w=0.5u l=67.8u                                                        $ 35 kohm, forced beta near 20
xcbo  vlo     gnd     cap_cmim w=26u l=26u                                                               $ 1 pF bypass

* ---- power-down clamps ---------------------------------------------------------
xpcg  gate    en      vddl  vddl  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xpcr  rgate   en      vddl  vddl  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xnce  error   enb     gnd   gnd   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xncs  running enb     gnd   gnd   sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xncm  mirror  enb     gnd   gnd   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xncl  vbl     enb     gnd   gnd   sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xncv  vbm     enb     gnd   gnd   sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ---- wire estimates ------------------------------------------------------------
cwvbl vbl     gnd     10f                                                                                 $ wire estimate
cwvbm vbm     gnd     10f                                                                                 $ wire estimate
cwcas vcas    gnd     10f                                                                                 $ wire estimate
cwlo  vlo     gnd     10f                                                                                 $ wire estimate
cwgt  rgate   gnd     10f                                                                                 $ wire estimate

.ends bias
