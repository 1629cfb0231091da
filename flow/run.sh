#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
config=$root/flow/config.mk
figures=$work/figures.txt
names="violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns logic_power_uw cells"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS
for tool in make yosys openroad; do
  command -v $tool > /dev/null || fail "$tool not found"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "no sky130A under PDK_ROOT='${PDK_ROOT:-}'"

# FLOW
mkdir -p "$work"
cd "$work"
rm -rf results logs reports objects "$figures"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" NUM_CORES=2)

# yosys-abc hangs with a long TMPDIR, so it gets /tmp.
TMPDIR=/tmp "${orfs[@]}" finish > flow.log 2>&1 ||
  { tail -n 20 flow.log >&2; fail "the flow stopped, see $work/flow.log"; }

# FIGURES
FIGURES_FILE=$figures "${orfs[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" > figures.log 2>&1 ||
  { tail -n 20 figures.log >&2; fail "no figures, see $work/figures.log"; }
[ -f "$figures" ] || fail "no figures in $figures"
lines=""
for name in $names; do
  [ "$(grep -c "^$name = " "$figures")" = 1 ] || fail "$name is not in $figures exactly once"
  value=$(sed -n "s/^$name = //p" "$figures")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$name is '$value', not a number"
  lines+="$name = $value"$'\n'
done
printf %s "$lines"
