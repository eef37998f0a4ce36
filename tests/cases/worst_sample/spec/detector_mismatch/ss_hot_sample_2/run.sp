* run at ss, 2.375 V, 85 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.option seed=2 method=gear reltol=1e-4
.temp 85
.param vdd=2.375
.param vddl=1.14
.include cells.spice
.subckt tanrx5 rfp rfn vcc vddl gnd
Rtop rfp rfn 1k
.ends tanrx5
.param shift     = 0
Vvcc   vcc   0  {vdd}
.control
run
.endc
.param vdd=2.375
.param vddl=1.14
.param signoff_spare0=0
.end
