# Interrupts the ngspice that runs this script, as SIGINT to its process group would.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
kill -INT "$pid"
