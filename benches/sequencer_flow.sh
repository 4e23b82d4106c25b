#!/usr/bin/env bash
# lw_seq through the kit's OpenROAD flow to a finished layout, then its slack at the slow and fast corners.
set -euo pipefail

root=$PWD
out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}

# CPU seconds of the programs this bench runs, for doc/runtimes.py
cpu_file() {
  times > "$out/times.txt"
  tail -n 1 "$out/times.txt" | awk '{ n = 0; for (i = 1; i <= 2; i++) { split($i, t, "m");
    sub("s", "", t[2]); n += t[1] * 60 + t[2] }; printf "cpu_s = %.1f\n", n }' > "$out/cpu.txt"
}
trap cpu_file EXIT

flow_home=${FLOW_HOME:-/opt/orfs/flow}
results=$out/orfs/results/ihp-sg13g2/lw_seq/base
reports=$out/orfs/reports/ihp-sg13g2/lw_seq/base

fail() { echo "sequencer_flow: $*" >&2; exit 1; }

[[ -f $root/rtl/lw_seq.sv ]] || fail "rtl/lw_seq.sv is missing"

# Flow, through detailed routing and final
if ! make -C "$out" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/lw_seq/config.mk" \
        PROJECT_ROOT="$root" WORK_HOME="$out/orfs" NUM_CORES=1 FLOW_HOME="$flow_home" \
        finish > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    fail "the flow stopped; see $out/flow.log"
fi
[[ -f $results/6_final.odb && -f $results/6_final.spef ]] || fail "the flow left no 6_final.odb or 6_final.spef"

# Slack, each corner alone
if ! RESULTS_DIR=$results FLOW_HOME=$flow_home \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/lw_seq/slack.tcl" > "$out/slack.log" 2>&1; then
    tail -n 40 "$out/slack.log" >&2
    fail "slack.tcl stopped; see $out/slack.log"
fi

# Violations left by the detailed router, one 'violation type' entry each
[[ -f $reports/5_route_drc.rpt ]] || fail "the detailed router wrote no 5_route_drc.rpt"
violations=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)

# Antenna violations of the finished layout
if ! RESULTS_DIR=$results openroad -no_init -no_splash -threads 1 -exit "$root/flow/lw_seq/antennas.tcl" \
        > "$out/antennas.log" 2>&1; then
    tail -n 40 "$out/antennas.log" >&2
    fail "antennas.tcl stopped; see $out/antennas.log"
fi
[[ -f $results/6_antennas.rpt ]] || fail "check_antennas wrote no 6_antennas.rpt"
antenna_nets=$(sed -n 's/^\[INFO ANT-0002\] Found \([0-9]*\) net violations\.$/\1/p' "$out/antennas.log")
[[ $antenna_nets =~ ^[0-9]+$ ]] || fail "no single net violation count in $out/antennas.log"

# Unconstrained endpoints at each corner. Any line that is neither OpenSTA's count nor a pin under
# it makes the report unreadable, and the pins listed must add up to the count.
unconstrained=0
for corner in slow fast; do
    report=$results/unconstrained_$corner.rpt
    [[ -f $report ]] || fail "slack.tcl wrote no $report"
    count=$(awk '
        /^Warning: There are [0-9]+ unconstrained endpoints\.$/ { if (seen++) bad = 1; count = $4; next }
        /^  [^ ]+$/ { pins++; next }
        { bad = 1 }
        END { if (bad || pins != count) exit 1; print count + 0 }' "$report") \
        || fail "$report does not read as OpenSTA's list of unconstrained endpoints"
    if (( count > unconstrained )); then unconstrained=$count; fi
done

number='^-?[0-9]+(\.[0-9]+)?$'
setup=$(sed -n 's/^setup_slack_ns = //p' "$out/slack.log")
hold=$(sed -n 's/^hold_slack_ns = //p' "$out/slack.log")
[[ $setup =~ $number ]] || fail "no setup slack in $out/slack.log"
[[ $hold =~ $number ]] || fail "no hold slack in $out/slack.log"
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
echo "antenna_nets = $antenna_nets"
echo "unconstrained_endpoints = $unconstrained"
