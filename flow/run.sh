#!/usr/bin/env bash
# ==================================================================================================
# run.sh  Test-mode logic through the stock flow
# ==================================================================================================

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs unless TMPDIR is /tmp.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

design=centaz_testmode
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# --------------------------------------------------------------------------------------------------
# Flow
# --------------------------------------------------------------------------------------------------

# The flow does not notice a changed config or SDC, so every run starts clean.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" finish) > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "flow failed, see $work/flow.log"; }

# --------------------------------------------------------------------------------------------------
# Route violations
# --------------------------------------------------------------------------------------------------

# Antenna nets left over count as violations too.
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"]
      + metrics["detailedroute__antenna__violating__nets"])
PY
) || fail "no violation count in $logs/5_2_route.json"

# --------------------------------------------------------------------------------------------------
# Slack, one corner at a time
# --------------------------------------------------------------------------------------------------

cat > "$work/slack.tcl" <<'TCL'
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

# Unused outputs and the tree's dummy loads carry no parasitics, so only drivers with loads count.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set block [ord::get_db_block]
set unannotated 0
foreach line [lsearch -all -inline -regexp [split [sta::redirect_string_end] \n] {^\s+\S+$}] {
    set term [$block findITerm [string trim $line]]
    if {$term eq "NULL"} {
        set term [$block findBTerm [string trim $line]]
    }
    set net [$term getNet]
    if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
        incr unannotated
    }
}
puts "unannotated nets = $unannotated"

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL

declare -A slack
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/slack_$corner.log

    SLACK_LIB=$lib SLACK_ODB=$results/6_final.odb SLACK_SPEF=$results/6_final.spef \
        SLACK_SDC=$root/flow/$design.sdc \
        openroad -no_init -no_splash -exit -threads "$NUM_CORES" "$work/slack.tcl" \
        > "$log" 2>&1 || fail "timing at the $corner corner failed, see $log"

    # A warning, such as an unconstrained endpoint, or a loaded net without parasitics voids the figure.
    slack[$corner]=$(python3 - "$log" <<'PY'
import math
import re
import sys

text = open(sys.argv[1]).read()
if re.search(r"warning|error", text, re.I):
    sys.exit("warnings or errors in the timing log")
if not re.search(r"^unannotated nets = 0$", text, re.M):
    sys.exit("nets without parasitics")
worst = [float(value) for value in re.findall(r"^worst slack (?:max|min) (\S+)$", text, re.M)]
if len(worst) != 2 or not all(math.isfinite(value) for value in worst):
    sys.exit("no setup and hold slack in the timing log")
print(f"{min(worst):.4f}")
PY
) || fail "no slack in $log"
done

echo "route_violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
