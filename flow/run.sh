#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"

mkdir -p "$run"
cd "$run"
rm -rf logs objects reports results flow.log

# yosys-abc hangs where TMPDIR is long
export TMPDIR=/tmp
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    NUM_CORES=3 > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the stock flow failed, see $run/flow.log" >&2
  exit 1
fi

python3 "$root/flow/report.py" "$run"
