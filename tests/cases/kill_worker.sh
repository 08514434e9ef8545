# Run through ngspice's shell command inside a pirb worker, this kills that worker (the
# first pirb process above this shell) with no chance to print, as the kernel's
# out-of-memory killer would.
pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(cat "/proc/$pid/comm")" = pirb ]; then
        kill -9 "$pid"
        exit 0
    fi
    pid=$(cut -d ' ' -f 4 "/proc/$pid/stat")
done
exit 1
