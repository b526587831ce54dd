#!/usr/bin/env bash
# nitro_seq through the stock ORFS flow on ihp-sg13g2 into OUT (make flow), timed again at each corner
set -euo pipefail

flow_home=${FLOW_HOME:-/opt/orfs/flow}
design_dir=$PWD/flow/nitro_seq
platform_lib=$flow_home/platforms/ihp-sg13g2/lib

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

[ $# -eq 1 ] || fail "usage: scripts/seq_flow.sh OUT"

# Tools and inputs
for tool in make openroad; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
for file in "$flow_home/Makefile" "$design_dir/config.mk" "$design_dir/constraint.sdc" rtl/nitro_seq.sv \
    "$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
    [ -f "$file" ] || fail "missing file: $file"
done

# Every run starts from an empty folder, because make would skip stages on stale results. The routed
# netlist is copied to OUT/nitro_seq.v last, so it stands only after a run that finished.
mkdir -p "$1"
out=$(realpath "$1")
rm -rf "${out:?}"/*
work=$out/orfs
results=$work/results/ihp-sg13g2/nitro_seq/base
logs=$work/logs/ihp-sg13g2/nitro_seq/base
reports=$work/reports/ihp-sg13g2/nitro_seq/base
flow_log=$out/flow.log

# Flow
mkdir -p "$work"
if ! make -j1 -C "$flow_home" DESIGN_CONFIG="$design_dir/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    > "$flow_log" 2>&1; then
    tail -n 30 "$flow_log" >&2
    fail "the flow stopped, see $flow_log"
fi

for file in "$results/6_final.v" "$results/6_final.odb" "$results/6_final.spef"; do
    [ -f "$file" ] || fail "the flow left no $file"
done

# Slack at each corner
# The routed design is timed again with our own SDC and the flow's SPEF, one corner at a time,
# because the flow's metrics give only the worst over both corners.
sta_script=$out/seq_sta.tcl
cat > "$sta_script" <<TCL
define_corners slow fast
read_liberty -corner slow $platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $design_dir/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
foreach corner {slow fast} {
    puts "setup \$corner [sta::worst_slack -max -corner \$corner]"
    puts "hold \$corner [sta::worst_slack -min -corner \$corner]"
}
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
TCL
openroad -no_init -exit -threads 1 "$sta_script" > "$out/seq_sta.txt" 2>&1 ||
    fail "the timing session stopped, see $out/seq_sta.txt"

cp "$results/6_final.v" "$out/nitro_seq.v"
echo "seq_flow: routed netlist in $out/nitro_seq.v"
