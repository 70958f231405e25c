#!/bin/sh
# CPU seconds of the calling ngspice process
# Walks up from this shell to the ngspice that ran `shell`, because the number
# of shells between them depends on how /bin/sh starts its commands.
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        awk -v tck="$(getconf CLK_TCK)" '{ printf "cpu_s = %.1f\n", ($14 + $15) / tck }' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "cpu_seconds.sh: no ngspice above this shell" >&2
exit 1
