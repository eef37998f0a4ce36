* ==============================================================================
* mixer.spice  Gilbert mixer with coil-degenerated V-I stage
* ==============================================================================

.subckt mixer inp inn degp degn lop lon ifp ifn vbm vlo gnd

* ---- RF coupling and V-I bias -------------------------------------------------
* 0.5 pF passes 5.2 GHz into the V-I bases with 0.5 dB loss or less
XCinp  inp   vib_p  cap_cmim  w=18.2u l=18.2u
XCinn  inn   vib_n  cap_cmim  w=18.2u l=18.2u
* 2 kohm keeps the beta drop matched to the bias replica (4 x 2 kohm there)
* and the base pole at 1 ns with the coupling cap
XRbp   vbm   vib_p  gnd  rppd  w=1u  l=7.5u
XRbn   vbm   vib_n  gnd  rppd  w=1u  l=7.5u

* ---- V-I pair ------------------------------------------------------------------
* Nx=4 puts 2.5 mA at 0.6 mA per unit, near the top of fT, with ikf at 9 mA
XQvip  quad_p  vib_p  degp  gnd  npn13G2  Nx=4
XQvin  quad_n  vib_n  degn  gnd  npn13G2  Nx=4

* ---- LO termination, coupling and quad bias ------------------------------------
* The port is terminated so that -3 dBm sets 0.32 V peak across it. Left open,
* the LO doubles, and the rectified 2 fLO at the quad emitters and IF nodes
* spreads the quad's VCE to 0.56 to 1.57 V at tt.
XRlot  lop   lon    gnd  rppd  w=4u  l=1.27u    $ 100 ohm, the LO source's own
* 0.3 pF against about 30 fF of quad input keeps 90 % of the LO swing
XClop  lop   lob_p  cap_cmim  w=14.1u l=14.1u
XClon  lon   lob_n  cap_cmim  w=14.1u l=14.1u
* 2 kohm from vlo: the quad base current drops 3 mV, and the LO sees little load
XRlop  vlo   lob_p  gnd  rppd  w=1u  l=7.5u
XRlon  vlo   lob_n  gnd  rppd  w=1u  l=7.5u

* ---- switching quad -----------------------------------------------------------
* Nx=2 each: 1.25 mA average per device, near peak fT, small LO load
XQsw1  col_p  lob_p  quad_p  gnd  npn13G2  Nx=2
XQsw2  col_n  lob_n  quad_p  gnd  npn13G2  Nx=2
XQsw3  col_p  lob_n  quad_n  gnd  npn13G2  Nx=2
XQsw4  col_n  lob_p  quad_n  gnd  npn13G2  Nx=2

* ---- collector feed -----------------------------------------------------------
* 50 ohm lowers the quad's VCE by 0.12 V, since without it the IF swing and the
* rectified 2 fLO reach 1.71 V at ff, 2.625 V and 85 C. The quad is a current
* source, so the IF voltage at the port is unchanged.
XRcp   ifp   col_p  gnd  rppd  w=6u  l=0.89u    $ 50 ohm, 2.5 mA
XRcn   ifn   col_n  gnd  rppd  w=6u  l=0.89u    $ 50 ohm, 2.5 mA

* ---- IF common-mode damper ----------------------------------------------------
* The quad's collectors see the tank's common-mode kicks at every code change and
* at the mute edge, and the IF coils ring with them at about 2 GHz. Each IF node
* meets the other through two equal capacitors, whose midpoint goes to ground
* through rppd. The differential IF sees only 75 fF, which the coils are tuned
* with, and the common mode sees 400 ohm.
XCdp   ifp   ifcm   cap_cmim  w=10u  l=10u     $ 0.15 pF
XCdn   ifn   ifcm   cap_cmim  w=10u  l=10u     $ 0.15 pF
XRd    ifcm  gnd    gnd  rppd  w=2u  l=2.8u    $ 400 ohm, near the ringing's characteristic impedance

* ---- wire estimates ------------------------------------------------------------

.ends mixer
