#!/usr/bin/env bash
# ===========================================================================
# flow/run.sh : a logic block through ORFS, timed at both corners
# ===========================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
block=${2:-lockdet}
export TMPDIR=/tmp

# the lock detector, or the acquisition logic
case $block in
  lockdet) config=$root/flow/config.mk; design=sololock_lockdet ;;
  acq)     config=$root/flow/acq.mk;    design=sololock_acq ;;
  *)       echo "unknown block: $block (lockdet or acq)" >&2; exit 1 ;;
esac

# tools
for tool in openroad yosys make python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "missing: FLOW_HOME with the ORFS Makefile" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "missing kit: sky130A under PDK_ROOT" >&2; exit 1; }

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)
results=$work/results/sky130hd/$design/base

fail() {
  echo "$1; last lines of $2:" >&2
  tail -n 30 "$2" >&2
  exit 1
}

# RTL to routed and extracted layout
rm -rf "$work"
mkdir -p "$work/timing"
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || fail "flow failed" "$work/flow.log"

# timing, one corner a session
for corner in $("${orfs[@]}" -s print-CORNERS | sed 's/^CORNERS: //'); do
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  reports=$work/timing/$corner
  mkdir -p "$reports"
  export "$variable=$("${orfs[@]}" -s print-$variable | sed "s/^$variable: //")"
  LOCKDET_CORNER=$corner LOCKDET_RESULTS=$results LOCKDET_REPORTS=$reports \
    LOCKDET_SDC=$root/flow/$design.sdc \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$reports.log" 2>&1 \
    || fail "timing at $corner failed" "$reports.log"
done

# figures
PYTHONPATH=$root python3 -m sololock.flow_report "$work" "$block"
