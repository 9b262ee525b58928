#!/usr/bin/env bash
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME is not set}"
test $# -eq 2 || { echo "usage: $0 WORK_HOME LEVELUP_CIN_PF" >&2; exit 2; }
flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# Two threads for OpenROAD, and the router's seed fixed.
export ALRIF_LEVELUP_CIN_PF=$2
export NUM_CORES=2
export OR_SEED=1
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" finish
