#!/bin/sh
set -e
: "${FLOW_HOME:?must name the OpenROAD flow scripts}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${RIMTANK_FLOW_WORK:-$root/build/flow}
mkdir -p "$work"
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  RIMTANK_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  "$@"
