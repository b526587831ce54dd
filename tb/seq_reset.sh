#!/usr/bin/env bash
# Reset and ready test of nitro_seq in Icarus, on the RTL, the mapped netlist and the routed netlist
set -euo pipefail

cd "$(dirname "$0")/.."

cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mapped=build/seq/nitro_seq.v
routed=build/flow/nitro_seq.v

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

for file in "$mapped:make seq" "$routed:make flow"; do
    if [ ! -f "${file%%:*}" ]; then
        echo "seq_reset: ${file%%:*} is missing, ${file#*:} writes it" >&2
        exit 1
    fi
done
for file in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    if [ ! -f "$file" ]; then
        echo "seq_reset: the cell model $file is missing" >&2
        exit 1
    fi
done

total=0
ready_total=0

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
    local failures
    failures=$(sed -n 's/^ready failures: \([0-9][0-9]*\), in \([0-9][0-9]*\) windows .*/\1 \2/p' "$work/$view.log")
    if [ -z "$failures" ] || [ "${failures#* }" -eq 0 ]; then
        cat "$work/$view.log"
        echo "seq_reset: the $view view printed no ready count, or had no window long enough for ready" >&2
        exit 1
    fi
    grep -E '^(FAIL|before the first reset|unknown samples|ready failures)' "$work/$view.log" | sed "s/^/$view, /"
    total=$((total + count))
    ready_total=$((ready_total + ${failures%% *}))
}

run_view rtl rtl/nitro_seq.sv
run_view mapped "$mapped" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
run_view routed "$routed" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"

echo "unknown_outputs = $total"
echo "ready_failures = $ready_total"
