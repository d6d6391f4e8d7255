#!/bin/bash
set -euo pipefail

out=$(realpath -m "${1:?usage: flow/run.sh OUTDIR}")
flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"

# The stock flow's steps must run one after another, so a parallel make that
# calls this script must not hand its job slots down
unset MAKEFLAGS MFLAGS

if ! make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$out" \
    NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  echo "flow: the stock flow failed, see $out/flow.log" >&2
  exit 1
fi
