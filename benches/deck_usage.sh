#!/bin/sh
# CPU time and peak memory of the ngspice run that calls this from its control section
pid=$$
while [ "$pid" -gt 1 ]; do
    name=$(cat /proc/$pid/comm 2>/dev/null) || break
    if [ "$name" = ngspice ]; then
        echo
        tick=$(getconf CLK_TCK)
        awk -v tick="$tick" '{ sub(/^.*\) /, ""); printf "deck_cpu_s = %.2f\n", ($12 + $13) / tick }' /proc/$pid/stat
        awk '/^VmHWM/ { printf "deck_peak_mb = %.1f\n", $2 / 1024 }' /proc/$pid/status
        exit 0
    fi
    pid=$(awk '{ sub(/^.*\) /, ""); print $2 }' /proc/$pid/stat)
done
echo "deck_usage: no ngspice among the callers" >&2
exit 1
