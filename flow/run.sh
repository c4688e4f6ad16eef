#!/usr/bin/env bash
set -euo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

(($# == 1)) || fail "usage: flow/run.sh WORK_FOLDER"

# FLOW_HOME
[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"
[[ -f $FLOW_HOME/Makefile && -d $FLOW_HOME/platforms/ihp-sg13g2 ]] ||
  fail "FLOW_HOME ($FLOW_HOME) holds no OpenROAD-flow-scripts Makefile with the ihp-sg13g2 platform"
flow_home=$(cd "$FLOW_HOME" && pwd -P)

# WORK FOLDER
flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd -P)
project=$(dirname "$flow_dir")
work=$(realpath -m "$1")
case $work/ in
  "$flow_home"/*) fail "the work folder $work lies inside FLOW_HOME" ;;
  "$project"/build/*) ;;
  "$project"/*) fail "the work folder $work lies among the project's sources; use one under build/" ;;
esac

# An older run's reports are removed, so that they can never be read as this run's.
rm -rf "$work"/{logs,objects,reports,results}/ihp-sg13g2/sequencer
mkdir -p "$work"

# FLOW
# KLayout and Yosys write their settings and history to HOME, so HOME moves into the
# work folder. Yosys' abc keeps its scratch files in /tmp.
mkdir -p "$work/home"
cd "$work"
HOME="$work/home" TMPDIR=/tmp make -f "$flow_home/Makefile" \
  FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-3}"
