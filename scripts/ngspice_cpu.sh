#!/bin/sh
# ==============================================================================
# ngspice_cpu.sh   CPU seconds of the ngspice run that calls it
# ==============================================================================
# A bench calls it from its .control block, naming the file to write:
#     shell sh $ROOT/scripts/ngspice_cpu.sh cpu_seconds.txt
# (a '>' on that line would redirect ngspice's own output, not the script's).
# ngspice's own timer (rusage) gives elapsed time on this build, so the CPU is
# read from the kernel: utime plus stime of the nearest ngspice ancestor, in
# clock ticks. It exits non-zero when no ngspice process is found above it, so
# the bench's post fails rather than print a figure it did not read.

out=${1:?usage: ngspice_cpu.sh FILE}
rm -f "$out"
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/"$pid"/comm)" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" '{ printf "%.1f\n", ($14 + $15) / tick }' /proc/"$pid"/stat > "$out"
        exit
    fi
    pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
done
echo "ngspice_cpu.sh: no ngspice process above $$" >&2
exit 1
