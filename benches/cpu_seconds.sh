#!/bin/sh
# ==============================================================================
# cpu_seconds.sh  CPU time of the ngspice run that calls it
# ==============================================================================

# ngspice's "shell" runs this through sh -c, so the run is the grandparent.
caller=$(awk '{print $4}' /proc/$PPID/stat)
awk -v hz="$(getconf CLK_TCK)" '{printf "ngspice cpu seconds: %.1f\n", ($14 + $15) / hz}' /proc/$caller/stat
