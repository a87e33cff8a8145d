#!/usr/bin/env bash
# figtoa_cal through the stock OpenROAD flow (ORFS in $FLOW_HOME) on sky130hd at
# 40 MHz, then its derated worst slack at the slow and the fast corner.
#
#   bash flow/run.sh [BUILD]     from the project's root
#
# BUILD is the flow's work folder (WORK_HOME): the argument, else $SIGNOFF_DIR,
# else build/flow; a relative one counts from the project's root. Nothing is
# written into $FLOW_HOME. Prints, on stdout, exactly
#   route_drc_violations, antenna_violations, setup_slack_slow_ns,
#   hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
# as `name = number`, and exits non-zero if any step fails, times out, or a
# figure can't be read. The flow's own output goes to BUILD/flow.log.
set -euo pipefail

die() { echo "flow/run.sh: $*" >&2; exit 1; }

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
[[ -f flow/config.mk && -f rtl/figtoa_cal.sv ]] || die "not in the project's root ($root)"

build=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$build"
build=$(cd "$build" && pwd)

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || die "FLOW_HOME does not hold ORFS: '${FLOW_HOME:-}'"
[[ -n ${PDK_ROOT:-} ]] || die "PDK_ROOT is not set"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=$PDK_ROOT/sky130A/libs.tech/openlane
slow_lib=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
for f in "$slow_lib" "$fast_lib" "$rcx/rules.openrcx.sky130A.max.calibre" "$rcx/rules.openrcx.sky130A.min.calibre"; do
    [[ -f $f ]] || die "missing from the PDK: $f"
done

# Yosys's abc hangs where TMPDIR is long; OpenMP threads that spin slow a
# shared machine's other jobs without changing the result. Two cores: others
# simulate beside the flow, and CI has two.
export TMPDIR=/tmp
export OMP_WAIT_POLICY=PASSIVE
export NUM_CORES=${NUM_CORES:-2}
export FIGTOA_ROOT=$root

# A fresh run: the flow's make would otherwise keep results of an older
# configuration, and their figures would be read as this one's.
rm -rf "$build"/{logs,objects,reports,results,slack} "$build/flow.log"

design=sky130hd/figtoa_cal/base
flow_timeout=${FLOW_TIMEOUT:-1800}    # s; a few minutes on two cores
start=$SECONDS
echo "flow/run.sh: ORFS into $build (log: $build/flow.log)" >&2
if ! timeout "$flow_timeout" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$build" >"$build/flow.log" 2>&1; then
    tail -n 30 "$build/flow.log" >&2
    die "the flow failed or took longer than $flow_timeout s"
fi
echo "flow/run.sh: flow done in $((SECONDS - start)) s" >&2

# Routing figures: 5_2_route.json repeats each key; a JSON reader keeps the
# last one, which is the final count.
route_json=$build/logs/$design/5_2_route.json
[[ -f $route_json ]] || die "missing $route_json"
route=$(python3 - "$route_json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
for name, key in (("route_drc_violations", "detailedroute__route__drc_errors"),
                  ("antenna_violations", "detailedroute__antenna__violating__nets")):
    v = m.get(key)
    if not isinstance(v, int) or isinstance(v, bool):
        sys.exit(f"{key} is not a count in {sys.argv[1]}: {v!r}")
    print(f"{name} = {v}")
PY
) || die "can't read the routing figures"

# Derated slack, one corner at a time, on a copy of the final database.
odb=$build/results/$design/6_final.odb
[[ -f $odb ]] || die "missing $odb"
mkdir -p "$build/slack"
slack_lines=""
for corner in slow fast; do
    case $corner in
        slow) clib=$slow_lib; rules=$rcx/rules.openrcx.sky130A.max.calibre ;;
        fast) clib=$fast_lib; rules=$rcx/rules.openrcx.sky130A.min.calibre ;;
    esac
    d=$build/slack/$corner
    mkdir -p "$d"
    cp "$odb" "$d/6_final.odb"
    log=$d/slack.log
    if ! SLACK_ODB=$d/6_final.odb SLACK_LIB=$clib SLACK_RCX=$rules SLACK_SDC=flow/figtoa_cal.sdc \
         SLACK_SPEF=$d/6_final.spef timeout 300 openroad -no_init -no_splash -exit -threads 1 \
         flow/slack.tcl >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        die "slack at the $corner corner failed (log: $log)"
    fi
    # check_setup's findings (unclocked, unconstrained) and any STA warning fail the run
    bad='^(\[ERROR|\[WARNING STA-|Error|Warning)'
    if grep -qE "$bad" "$log"; then
        grep -E -A3 "$bad" "$log" >&2
        die "OpenROAD complained at the $corner corner (log: $log)"
    fi
    for kind in setup hold; do
        n=$(grep -cE "^${kind}_slack_ns = " "$log" || true)
        [[ $n -eq 1 ]] || die "$kind slack at $corner: $n lines in $log"
        v=$(sed -nE "s/^${kind}_slack_ns = (-?[0-9]+(\.[0-9]+)?)\$/\1/p" "$log")
        [[ -n $v ]] || die "$kind slack at $corner is not a number: $(grep -E "^${kind}_slack_ns" "$log")"
        # no path at all gives OpenSTA's infinity (1e30), which is a number but no slack
        awk -v v="$v" 'BEGIN { exit !(v > -1000 && v < 1000) }' || die "$kind slack at $corner: $v ns, nothing timed"
        slack_lines+="${kind}_slack_${corner}_ns = $v"$'\n'
    done
done

printf '%s\n%s' "$route" "$slack_lines"
