#!/usr/bin/env bash
# rx_ctrl through the ORFS flow

set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

if [[ $# -lt 1 ]]; then
  echo "usage: $0 FOLDER [--target synth|finish] [--keep] [--png FILE]" >&2
  exit 2
fi
folder=$1
shift
png=""
target=finish
keep=0
while [[ $# -gt 0 ]]; do
  case $1 in
    --png) png=$(realpath -m "$2"); shift 2 ;;
    --target) target=$2; shift 2 ;;
    --keep) keep=1; shift ;;
    *) echo "unknown option $1" >&2; exit 2 ;;
  esac
done
case $target in
  synth|finish) ;;
  *) echo "unknown target $target" >&2; exit 2 ;;
esac

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "$tool is not on the path" >&2; exit 1; }
done

mkdir -p "$folder"
folder=$(cd "$folder" && pwd)

# Start afresh, because make would take an earlier run's results as up to date; --keep goes
# on from the synthesis that an earlier call of this script left
if [[ $keep -eq 0 ]]; then
  rm -rf "$folder/logs" "$folder/objects" "$folder/reports" "$folder/results" "$folder/flow_synth.log" \
    "$folder/flow_finish.log"
fi

# Drop the flags of any make that started this script (make test runs with -k and -j), because
# the flow's make then builds its stages side by side and misses the files one leaves the next
unset MAKEFLAGS MFLAGS MAKELEVEL

# Run the stock flow from the run folder, which also takes the tools' stray files
echo "flow: rx_ctrl into $folder" >&2
cd "$folder"
status=0
# Four threads, because the detailed router takes most of the flow's time and one thread
# would outlast CI's wall-clock limit. On eight cores or more the flow also runs ahead of the
# benches beside it, because it is sign-off's longest job; on fewer a bench could then wait
# past its time-out. Without the right to raise a priority, nice warns and runs the flow as is.
priority=()
if [[ $(nproc) -ge 8 ]]; then
  priority=(nice -n -5)
fi
"${priority[@]}" make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$folder" \
  NUM_CORES=4 "$target" > "$folder/flow_$target.log" 2>&1 || status=$?
if [[ $status -ne 0 ]]; then
  echo "flow: make $target exited with $status, last lines of $folder/flow_$target.log:" >&2
  tail -n 20 "$folder/flow_$target.log" >&2
  exit 1
fi
if [[ $target == synth ]]; then
  echo "flow: synthesised" >&2
  exit 0
fi
echo "flow: routed and extracted" >&2

# Render the routed GDS
if [[ -n $png ]]; then
  gds="$folder/results/asap7/rx_ctrl/base/6_final.gds"
  klayout -b -r "$flow_dir/layout_png.py" -rd gds="$gds" -rd png="$png"
  echo "flow: wrote $png" >&2
fi
