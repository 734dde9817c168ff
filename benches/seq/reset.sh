#!/bin/sh
# seq_reset: the sequencer from unknown and random flop states, in Icarus
set -e
iverilog -g2012 -o "$SIGNOFF_DIR/reset_tb.vvp" rtl/moolo_seq.sv benches/seq/reset_tb.sv
vvp -n "$SIGNOFF_DIR/reset_tb.vvp"
