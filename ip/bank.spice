* ==============================================================================
* bank.spice  Four-bit differential MIM capacitor bank of the tank
* ==============================================================================

.subckt bank tankp tankn b0 b1 b2 b3 gnd

* Each bit is a cap_cmim from either tank node to a switch node, with one NMOS
* between the two switch nodes. The rppd pair holds both switch nodes at ground,
* so no MOS sees more than vddl. Each pair is sized for a switch-node time
* constant of 1.7 ns or less at every corner, doubling from the MSB down.

* ---- bit 0 -------------------------------------------------------------------
Xcp0  tankp  sa0  cap_cmim  w=6.76u   l=6.76u     $ 69 fF a side, 27 fF step
Xcn0  tankn  sb0  cap_cmim  w=6.76u   l=6.76u     $ 69 fF a side, 27 fF step
Xsw0  sa0  b0  sb0  gnd  sg13_lv_nmos  w=30u   l=0.13u  ng=2   as=10.2p  ad=5.7p   ps=31.36u  pd=0.76u   $ Q near 40 when on
Xra0  sa0  gnd  gnd  rppd  w=0.5u  l=26.5u        $ 13.6 kohm
Xrb0  sb0  gnd  gnd  rppd  w=0.5u  l=26.5u        $ 13.6 kohm

* ---- bit 1 -------------------------------------------------------------------
Xcp1  tankp  sa1  cap_cmim  w=9.56u   l=9.56u     $ twice bit 0
Xcn1  tankn  sb1  cap_cmim  w=9.56u   l=9.56u     $ twice bit 0
Xsw1  sa1  b1  sb1  gnd  sg13_lv_nmos  w=60u   l=0.13u  ng=3   as=14.4p  ad=14.4p  ps=21.44u  pd=21.44u  $ twice bit 0
Xra1  sa1  gnd  gnd  rppd  w=0.5u  l=13.2u        $ 6.8 kohm
Xrb1  sb1  gnd  gnd  rppd  w=0.5u  l=13.2u        $ 6.8 kohm

* ---- bit 2 -------------------------------------------------------------------
Xcp2  tankp  sa2  cap_cmim  w=13.52u  l=13.52u    $ four times bit 0
Xcn2  tankn  sb2  cap_cmim  w=13.52u  l=13.52u    $ four times bit 0
Xsw2  sa2  b2  sb2  gnd  sg13_lv_nmos  w=120u  l=0.13u  ng=6   as=28.8p  ad=22.8p  ps=42.88u  pd=2.28u   $ four times bit 0
Xra2  sa2  gnd  gnd  rppd  w=1u    l=12.95u       $ 3.4 kohm
Xrb2  sb2  gnd  gnd  rppd  w=1u    l=12.95u       $ 3.4 kohm

* ---- bit 3 -------------------------------------------------------------------
Xcp3  tankp  sa3  cap_cmim  w=19.11u  l=19.11u    $ eight times bit 0
Xcn3  tankn  sb3  cap_cmim  w=19.11u  l=19.11u    $ eight times bit 0
Xsw3  sa3  b3  sb3  gnd  sg13_lv_nmos  w=240u  l=0.13u  ng=12  as=51.6p  ad=45.6p  ps=45.16u  pd=4.56u   $ about 3 ohm on
Xra3  sa3  gnd  gnd  rppd  w=1u    l=6.35u        $ 1.7 kohm
Xrb3  sb3  gnd  gnd  rppd  w=1u    l=6.35u        $ 1.7 kohm

* ---- fixed part --------------------------------------------------------------
Xfix  tankp  tankn  cap_cmim  w=12.6u  l=12.6u    $ 0.24 pF puts code 0 near 0.39 pF with the neighbours

* ---- wire estimates ----------------------------------------------------------

.ends bank
