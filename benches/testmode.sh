#!/usr/bin/env bash
# ==================================================================================================
# testmode.sh  Test-mode logic benches in Icarus
# ==================================================================================================

set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out_dir=${SIGNOFF_DIR:-$root/build/testmode}
mkdir -p "$out_dir" && out_dir=$(cd "$out_dir" && pwd) || exit 1
cd "$root" || exit 1

rtl=rtl/centaz_testmode.sv
model=model/centaz_channel_model.sv

die() {
    echo "testmode: $*" >&2
    exit 1
}

# --------------------------------------------------------------------------------------------------
# Compile
# --------------------------------------------------------------------------------------------------

iverilog -g2012 -s centaz_testmode_tb -o "$out_dir/search.vvp" \
    benches/testmode/centaz_testmode_tb.sv "$rtl" "$model" || die "search bench does not compile"
iverilog -g2012 -s centaz_testmode_reset_tb -o "$out_dir/reset.vvp" \
    benches/testmode/centaz_testmode_reset_tb.sv "$rtl" || die "reset bench does not compile"

# --------------------------------------------------------------------------------------------------
# Run and read the figure
# --------------------------------------------------------------------------------------------------

# The search bench takes about 90 s of CPU; the time-out only guards against a hung simulator.
run() {
    local name=$1 figure=$2 log="$out_dir/$1.log" lines
    timeout 600 vvp -n "$out_dir/$name.vvp" > "$log" 2>&1 || { cat "$log" >&2; die "$name run failed"; }
    lines=$(grep -cE "^$figure = [0-9]+\$" "$log")
    [ "$lines" = 1 ] || { cat "$log" >&2; die "$name run printed $lines lines of $figure"; }
    grep -v '\$finish called' "$log"
}

run search failures
run reset reset_unknowns
