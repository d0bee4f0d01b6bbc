#!/usr/bin/env bash
# Wake sequencer through the stock ORFS flow on sky130hd, figures for signoff on stdout
set -euo pipefail
cd "$(dirname "$0")/.."

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=build/flow
reports=$work/reports/sky130hd/raife_seq/base
logs=$work/logs/sky130hd/raife_seq/base

if [ ! -f "$flow_home/Makefile" ]; then
  echo "flow_seq: no ORFS flow in $flow_home" >&2
  exit 1
fi

# A fresh run, so that no report of an earlier one is read
rm -rf "$work"
mkdir -p "$work"

# One thread each, because the flow runs beside ngspice jobs, and a run that hangs fails
# after 9.5 minutes. The flow's own make must not inherit a job server from a caller's
# make -j.
unset MAKEFLAGS MFLAGS MAKELEVEL
export YOSYS_MAX_THREADS=1
status=0
timeout 570 make -f "$flow_home/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" \
  NUM_CORES=1 > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  echo "flow_seq: the flow stopped with status $status, see $work/flow.log" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
fi

# Routing DRC from the detailed-route report (checked against the router's last count in
# the detailed-route log), antenna nets from the last check in that log, max slew,
# capacitance and fanout counts from the final report, and setup and hold slack from the
# final report of each corner
python3 scripts/flow_figures.py \
  --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --finish "$reports/6_finish.rpt" \
  --slow "$reports/6_finish_slow.rpt" \
  --fast "$reports/6_finish_fast.rpt"
