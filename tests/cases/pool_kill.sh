# Kills the ngspice that runs this script, as a crash would.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
kill -9 "$pid"
