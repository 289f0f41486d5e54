#!/bin/sh
# CPU time of the calling ngspice
# ngspice runs this through a shell of its own, so walk up to the ngspice process first.
set -eu

# Find the ngspice process
pid=$PPID
while [ "$(cat "/proc/$pid/comm")" != "ngspice" ]; do
    pid=$(cut -d ' ' -f 4 "/proc/$pid/stat")
    if [ "$pid" -le 1 ]; then
        echo "ngspice_cpu: no ngspice process above this shell" >&2
        exit 1
    fi
done

# Print user and system time
awk -v tick="$(getconf CLK_TCK)" '{ printf "ngspice cpu (s): user %.2f system %.2f\n", $14 / tick, $15 / tick }' "/proc/$pid/stat"
