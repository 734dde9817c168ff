#!/bin/sh
# seq_reset: the sequencer from unknown and random flop states, in Icarus
set -e
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
iverilog -g2012 -o "$SIGNOFF_DIR/reset_tb.vvp" rtl/moolo_seq.sv benches/seq/reset_tb.sv
/usr/bin/time -f '%U %S' -o "$SIGNOFF_DIR/reset_tb.cpu" vvp -n "$SIGNOFF_DIR/reset_tb.vvp"
awk '{ printf "cpu_s = %.2f\n", $1 + $2 }' "$SIGNOFF_DIR/reset_tb.cpu"
