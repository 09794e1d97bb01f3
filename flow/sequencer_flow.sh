#!/bin/sh
set -eu

root=$(pwd)
work="${SIGNOFF_DIR:?SIGNOFF_DIR must name the work folder}/orfs"
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

fail() {
    echo "sequencer_flow: $*" >&2
    exit 1
}

orfs() {
    make -f "${FLOW_HOME:?}/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# STOCK FLOW
if ! orfs finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow failed, see $work/flow.log"
fi

# ROUTED TIMING AND ANTENNAS
cat > figures.tcl <<'EOF'
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {![check_setup -no_clock -unconstrained_endpoints]} {
    error "the routed design has unclocked registers or unconstrained endpoints"
}
foreach corner {slow fast} {
    report_checks -path_delay min_max -corner $corner -group_path_count 2 -format end
}
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e3} { error "no constrained path for $name" }
    puts "figure $name $slack"
}
puts "figure antenna_violations [check_antennas]"
EOF
if ! orfs RUN_SCRIPT="$work/figures.tcl" RUN_LOG_NAME_STEM=figures run > figures.log 2>&1; then
    tail -n 20 figures.log >&2
    fail "the routed design could not be read, see $work/figures.log"
fi

# FIGURES
drc="$work/reports/sky130hd/tubscf_seq/base/5_route_drc.rpt"
[ -f "$drc" ] || fail "$drc is missing"
echo "figure route_violations $(grep -c 'violation type:' "$drc" || true)" >> figures.log

for name in setup_slack_ns hold_slack_ns route_violations antenna_violations; do
    value=$(awk -v name="$name" '
        $1 == "figure" && $2 == name { count++; value = $3 }
        END {
            if (count != 1 || value !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) exit 1
            print value
        }' figures.log) || fail "$name could not be read from $work/figures.log"
    case $name in
        *_ns) printf '%s = %.3f\n' "$name" "$value" ;;
        *) echo "$name = $value" ;;
    esac
done
