#!/bin/sh
# called through ngspice's shell command, so the simulator is the parent of our parent
simulator=$(awk '{print $4}' "/proc/$PPID/stat")
awk -v tick="$(getconf CLK_TCK)" '{printf "\ncpu_s = %.2f\n", ($14 + $15) / tick}' "/proc/$simulator/stat"
awk '/^VmHWM:/ {printf "peak_mem_mb = %.0f\n", $2 / 1024}' "/proc/$simulator/status"
