#!/bin/sh
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
sources="rtl/basil_sequencer.sv model/basil_model.sv rtl/tb/basil_sequencer_tb.sv"

for file in $sources model/basil_tt.params; do
    if [ ! -f "$file" ]; then
        echo "missing $file" >&2
        exit 1
    fi
done

# build
if ! verilator --binary --timing -j 2 --timescale 1ns/1ps --top-module basil_sequencer_tb \
        -GMODEL_PARAMS="\"$root/model/basil_tt.params\"" \
        --Mdir "$work/sequencer_obj" -o sequencer_tb $sources > "$work/sequencer_build.log" 2>&1; then
    tail -n 40 "$work/sequencer_build.log" >&2
    echo "the sequencer bench did not build" >&2
    exit 1
fi

# run
cd "$work"
if ! ./sequencer_obj/sequencer_tb > sequencer_run.log 2>&1; then
    cat sequencer_run.log
    echo "the sequencer bench did not finish" >&2
    exit 1
fi
cat sequencer_run.log
grep -q '^failures = [0-9][0-9]*$' sequencer_run.log || { echo "no failures figure printed" >&2; exit 1; }
