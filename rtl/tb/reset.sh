#!/bin/sh
set -eu

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
sources="rtl/basil_sequencer.sv rtl/tb/basil_reset_tb.sv"

for file in $sources; do
    if [ ! -f "$file" ]; then
        echo "missing $file" >&2
        exit 1
    fi
done

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" $sources > "$work/reset_build.log" 2>&1; then
    cat "$work/reset_build.log" >&2
    echo "the reset test did not build" >&2
    exit 1
fi

cd "$work"
if ! vvp -n reset.vvp > reset_run.log 2>&1; then
    cat reset_run.log
    echo "the reset test did not finish" >&2
    exit 1
fi
cat reset_run.log
grep -q '^unknown_outputs = [0-9][0-9]*$' reset_run.log || { echo "no unknown_outputs figure printed" >&2; exit 1; }
