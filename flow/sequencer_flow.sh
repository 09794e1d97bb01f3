#!/bin/sh
set -eu

root=$(pwd)
work="${SIGNOFF_DIR:?SIGNOFF_DIR must name the work folder}/orfs"
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"

# Yosys's abc can hang under a long TMPDIR, so the scratch folder is kept short and private.
scratch=$(mktemp -d /tmp/seq.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
trap 'exit 1' HUP INT TERM
export TMPDIR="$scratch"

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

# Each corner's violators go to a report of their own, which ends in a line that says it is whole.
foreach corner {slow fast} {
    set report $::env(REPORTS_DIR)/7_electrical_$corner.rpt
    report_check_types -max_slew -max_capacitance -max_fanout -violators -max_count 100000 \
        -corner $corner > $report
    set stream [open $report a]
    puts $stream "end of electrical checks at corner $corner"
    close $stream
}
puts "figure slew_violations_any [sta::max_slew_violation_count]"
puts "figure capacitance_violations_any [sta::max_capacitance_violation_count]"
puts "figure fanout_violations_any [sta::max_fanout_violation_count]"
EOF
if ! orfs RUN_SCRIPT="$work/figures.tcl" RUN_LOG_NAME_STEM=figures run > figures.log 2>&1; then
    tail -n 20 figures.log >&2
    fail "the routed design could not be read, see $work/figures.log"
fi

# FIGURES
drc="$work/reports/sky130hd/tubscf_seq/base/5_route_drc.rpt"
[ -f "$drc" ] || fail "$drc is missing"
echo "figure route_violations $(grep -c 'violation type:' "$drc" || true)" >> figures.log

# ELECTRICAL CHECKS
# Violators are counted in each corner's report and summed. A line that is neither a header nor a
# violator, or a report without its last line, stops the script. OpenSTA's own count over both
# corners must lie between the larger corner's count and the sum, to catch a report format that
# lists violators in a way not read here.
electrical() {
    awk -v corner="$1" '
        BEGIN { section = "" }
        /^end of electrical checks at corner / { whole = ($NF == corner); next }
        whole { bad = 1; exit }
        /^[[:space:]]*$/ || /^-+$/ || /^Pin[[:space:]]/ || /^Net[[:space:]]/ { next }
        /^max slew$/ { section = "slew"; next }
        /^max capacitance$/ { section = "capacitance"; next }
        /^max fanout$/ { section = "fanout"; next }
        /\(VIOLATED\)[[:space:]]*$/ && section != "" { count[section]++; next }
        { print "unread line: " $0 > "/dev/stderr"; bad = 1; exit }
        END {
            if (bad || !whole) exit 1
            printf "%d %d %d\n", count["slew"], count["capacitance"], count["fanout"]
        }' "$2"
}

reports="$work/reports/sky130hd/tubscf_seq/base"
for corner in slow fast; do
    report="$reports/7_electrical_$corner.rpt"
    [ -f "$report" ] || fail "$report is missing"
    counts=$(electrical "$corner" "$report") || fail "$report could not be read"
    echo "$corner $counts" >> electrical.txt
done
for check in slew capacitance fanout; do
    any=$(awk -v name="${check}_violations_any" '$1 == "figure" && $2 == name { print $3 }' figures.log)
    awk -v check="$check" -v any="$any" '
        BEGIN { column = (check == "slew") ? 2 : (check == "capacitance") ? 3 : 4 }
        { sum += $column; if ($column > most) most = $column; rows++ }
        END {
            if (rows != 2 || any !~ /^[0-9]+$/ || any + 0 < most || any + 0 > sum) exit 1
            print "figure " check "_violations " sum
        }' electrical.txt >> figures.log \
        || fail "the $check violators of the corner reports disagree with OpenSTA's count ($any)"
done

for name in setup_slack_ns hold_slack_ns route_violations antenna_violations \
        slew_violations capacitance_violations fanout_violations; do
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
