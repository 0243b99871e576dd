#!/bin/bash
# usage: flow/run.sh WORK_FOLDER [SDC]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
sdc=$(realpath -e "${2:-$here/ldo_trim.sdc}")

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "error: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi

# make runs from the work folder, because some steps write into their working directory
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  SDC_FILE="$sdc" NUM_CORES=2 finish drc
