#!/usr/bin/env bash
# One bench at one crossing

if [ $# -lt 3 ]; then
    echo "usage: crossing_run.sh CROSSING BENCH SETTING..." >&2
    exit 2
fi
crossing=$1
bench=$2
shift 2
folder=build/crossings/$crossing/$bench
log=$folder/run.log
rm -rf "$folder"
mkdir -p "$folder" || exit 2

# Run the bench with the crossing's settings and no others from the caller
echo "running $bench at $crossing"
{
    echo "== crossing $crossing"
    echo "== bench $bench"
    echo "== settings $*"
} > "$log"
env -u SIGNOFF_VDD -u SIGNOFF_TEMP -u SIGNOFF_CSCALE -u SIGNOFF_RSCALE -u SIGNOFF_NDIV -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
    -u QUASIP_CWIRE -u QUASIP_COUNTER_GHZ "$@" SIGNOFF_DIR="$folder" "${TCLSH:-tclsh}" benches/quasip.tcl "$bench" >> "$log" 2>&1
status=$?

# Record the exit status and the CPU time of the bench and its simulations.
# The times builtin must run in this shell, not in a pipe, because a
# subshell starts its count of children's time afresh.
times > "$folder/times"
cpu=$(tail -n 1 "$folder/times" | awk '{
    total = 0
    for (field = 1; field <= 2; field++) {
        split($field, part, "m")
        total += part[1] * 60 + substr(part[2], 1, length(part[2]) - 1)
    }
    printf "%.1f", total
}')
echo "== exit $status" >> "$log"
echo "== cpu_s $cpu" >> "$log"
echo "finished $bench at $crossing: exit $status, $cpu CPU-s"
