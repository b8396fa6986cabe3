#!/bin/sh
# nesko_ctrl through the stock OpenROAD flow on ihp-sg13g2; the run is left in build/flow.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${NESKO_FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-$(nproc)}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp
export NESKO_ROOT="$root"

case "$work" in
  / | "$root" | "$HOME")
    echo "flow: refusing to empty $work" >&2
    exit 1
    ;;
esac
rm -rf "$work"
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish
