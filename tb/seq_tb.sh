#!/usr/bin/env bash
# Sequencer testbench around the nitro_ref model at every corner and seed, in Icarus
set -euo pipefail

cd "$(dirname "$0")/.."

CORNERS="tt ss_cold ff_hot ss_hot_low ff_cold_high"
SEEDS="5113 7919 2749"
EVENTS=200
RECORD_SEEDS="1201 1301 1409 1511"
RECORD_EVENTS=500
JOBS=2

fail() {
    echo "seq_tb: $*" >&2
    exit 1
}

# Totals of run logs
# Each log ends with the run's exit status, written by run_one. A run that stopped, printed no
# figures or printed them twice is an error, and then no totals are printed.
sum_runs() {
    local log name corner seed status failures checks
    local total_failures=0 total_checks=0 bad=0
    for log in "$@"; do
        name=$(basename "$log")
        name=${name%.*}
        corner=${name%_*}
        seed=${name##*_}
        if [ ! -f "$log" ]; then
            echo "seq_tb: no log for $corner seed $seed" >&2
            bad=1
            continue
        fi
        status=$(sed -n 's/^exit status \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
        failures=$(grep -E '^failures = ' "$log" || true)
        checks=$(grep -E '^checks = ' "$log" || true)
        grep -v -E '^(failures|checks) = |^exit status |\$finish called' "$log" | sed "s/^/  $corner $seed: /" || true
        if [ "$status" != 0 ]; then
            echo "seq_tb: $corner seed $seed stopped (exit ${status:-unknown})" >&2
            bad=1
            continue
        fi
        if ! [[ "$failures" =~ ^failures\ =\ [0-9]+$ && "$checks" =~ ^checks\ =\ [0-9]+$ ]]; then
            echo "seq_tb: $corner seed $seed printed no single failures and checks figures" >&2
            bad=1
            continue
        fi
        failures=${failures#failures = }
        checks=${checks#checks = }
        echo "seq_tb $corner seed $seed: $failures failures in $checks checks"
        total_failures=$((total_failures + failures))
        total_checks=$((total_checks + checks))
    done
    if [ "$bad" != 0 ]; then
        return 1
    fi
    echo "failures = $total_failures"
    echo "checks = $total_checks"
}

# Modes: ci (the default), record (the long record, non-zero on any failure) and sum LOG... (totals of
# finished runs)
if [ "${1:-}" = sum ]; then
    shift
    [ "$#" -gt 0 ] || fail "sum needs run logs"
    sum_runs "$@"
    exit
fi

mode=${1:-ci}
case "$mode" in
    ci) ;;
    record)
        SEEDS=$RECORD_SEEDS
        EVENTS=$RECORD_EVENTS
        ;;
    *) fail "unknown mode $mode (ci, record or sum)" ;;
esac

# Parameters of every corner
missing=""
for corner in $CORNERS; do
    [ -f "model/params/$corner.txt" ] || missing="$missing model/params/$corner.txt"
done
[ -z "$missing" ] || fail "missing model parameters:$missing (make model-params writes them)"

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work/runs"
rm -f "$work"/runs/*

iverilog -g2012 -o "$work/seq_tb.vvp" model/nitro_ref_model.sv rtl/nitro_seq.sv tb/seq_tb.sv

run_one() {
    local corner=$1 seed=$2 log="$work/runs/$1_$2.txt" status=0
    vvp -n "$work/seq_tb.vvp" "+nitro_params=model/params/$corner.txt" "+seed=$seed" "+events=$EVENTS" \
        > "$log" 2>&1 || status=$?
    echo "exit status $status" >> "$log"
}

# Two runs at a time
# Each corner's seeds are moved on by 1009 a corner, so no two runs share a stimulus.
logs=()
step=0
for corner in $CORNERS; do
    for base in $SEEDS; do
        seed=$((base + 1009 * step))
        while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do
            wait -n || true
        done
        run_one "$corner" "$seed" &
        logs+=("$work/runs/${corner}_$seed.txt")
    done
    step=$((step + 1))
done
wait

summary=$(sum_runs "${logs[@]}") || { echo "$summary"; fail "a run gave no figures"; }
echo "$summary"

if [ "$mode" = record ]; then
    failures=$(sed -n 's/^failures = //p' <<< "$summary")
    echo "record: ${#logs[@]} runs of $EVENTS random enable sequences, $((${#logs[@]} * EVENTS)) in all"
    [ "$failures" = 0 ] || fail "the record has $failures failures"
fi
