#!/bin/sh
# seq_bench: the sequencer's self-checking testbench around the LO model, in Icarus
set -e
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
log="$SIGNOFF_DIR/bench_tb.log"

iverilog -g2012 -o "$SIGNOFF_DIR/bench_tb.vvp" rtl/moolo_seq.sv rtl/moolo_lo_model.sv benches/seq/bench_tb.sv

status=0
/usr/bin/time -f '%U %S' -o "$SIGNOFF_DIR/bench_tb.cpu" vvp -n "$SIGNOFF_DIR/bench_tb.vvp" > "$log" 2>&1 || status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
    echo "vvp exited with status $status" >&2
    exit "$status"
fi

# A run that stops before its summary has no failure count, and counts as failed.
if ! grep -q '^failures = [0-9][0-9]*$' "$log"; then
    echo "no failure count in $log" >&2
    exit 1
fi
awk '{ printf "cpu_s = %.2f\n", $1 + $2 }' "$SIGNOFF_DIR/bench_tb.cpu"
