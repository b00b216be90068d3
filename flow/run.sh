#!/usr/bin/env bash
# OpenROAD flow of lansi_ctrl in a folder of its own, with its figures printed at the end
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
shift $(( $# > 0 ? 1 : 0 ))
mkdir -p "$work"
work=$(cd "$work" && pwd)

for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }

# The flow's helper scripts need the system Python with its yaml module, so the
# project's environment is taken off PATH for the run.
path=$(tr ':' '\n' <<<"$PATH" | grep -v "^$root/.venv/bin$" | paste -sd: -)
/usr/bin/env PATH="$path" python3 -c 'import yaml' 2>/dev/null \
  || { echo "flow: python3 without the yaml module" >&2; exit 1; }

cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

# every stage from scratch, in its own folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! (cd "$work" && env PATH="$path" TMPDIR=/tmp LANSI_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores" \
      make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" >"$work/flow.log" 2>&1); then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: OpenROAD-flow-scripts failed, see $work/flow.log" >&2
  exit 1
fi

cd "$root"
python3 -m lansi.flow "$@" "$work/reports/ihp-sg13g2/lansi_ctrl/base" "$work/logs/ihp-sg13g2/lansi_ctrl/base"
