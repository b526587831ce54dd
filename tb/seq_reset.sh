#!/usr/bin/env bash
# Reset test of nitro_seq in Icarus, on the RTL and on the mapped netlist
set -euo pipefail

cd "$(dirname "$0")/.."

cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=build/seq/nitro_seq.v

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

if [ ! -f "$netlist" ]; then
    echo "seq_reset: $netlist is missing, make seq writes it" >&2
    exit 1
fi
for file in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    if [ ! -f "$file" ]; then
        echo "seq_reset: the cell model $file is missing" >&2
        exit 1
    fi
done

total=0

run_view() {
    local view=$1
    shift

    if ! iverilog -g2012 -o "$work/$view.vvp" tb/seq_reset.sv "$@" 2> "$work/$view.compile.log"; then
        cat "$work/$view.compile.log" >&2
        echo "seq_reset: the $view view did not compile" >&2
        exit 1
    fi
    # Icarus 13 cannot model the cells' ifnone edge paths and says so for each one. The paths
    # only carry zero delays, so these lines are dropped and anything else is shown.
    grep -v 'sorry: ifnone with an edge-sensitive path is not supported' "$work/$view.compile.log" >&2 || true

    if ! vvp -n "$work/$view.vvp" > "$work/$view.log"; then
        cat "$work/$view.log"
        echo "seq_reset: the $view view failed to run" >&2
        exit 1
    fi

    local count
    count=$(sed -n 's/^unknown samples: \([0-9][0-9]*\) of .*/\1/p' "$work/$view.log")
    if [ -z "$count" ]; then
        cat "$work/$view.log"
        echo "seq_reset: the $view view printed no count" >&2
        exit 1
    fi
    grep -E '^(before the first reset|unknown samples):' "$work/$view.log" | sed "s/^/$view, /"
    total=$((total + count))
}

run_view rtl rtl/nitro_seq.sv
run_view netlist "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"

echo "unknown_outputs = $total"
