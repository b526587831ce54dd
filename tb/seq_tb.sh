#!/usr/bin/env bash
# Sequencer testbench around the nitro_ref model, compiled and run in Icarus
set -euo pipefail

cd "$(dirname "$0")/.."

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -o "$work/seq_tb.vvp" model/nitro_ref_model.sv rtl/nitro_seq.sv tb/seq_tb.sv
if ! vvp -n "$work/seq_tb.vvp" +nitro_params=model/params/tt.txt > "$work/seq_tb.log"; then
    cat "$work/seq_tb.log"
    echo "seq_tb: the simulation failed" >&2
    exit 1
fi
cat "$work/seq_tb.log"

# A run that ended early prints no figures, so it must not pass as zero failures.
for figure in failures checks; do
    if ! grep -Eq "^$figure = [0-9]+$" "$work/seq_tb.log"; then
        echo "seq_tb: the simulation printed no $figure figure" >&2
        exit 1
    fi
done
