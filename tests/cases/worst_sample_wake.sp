tanrx5 wake-up, calibration and conversion gain
.include ../ip/tanrx5.spice
.include ../ip/detector.spice
.param vdd       = 2.5
.param shift     = 0
Xtop rfp rfn vcc vddl 0 tanrx5
.control
run
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
