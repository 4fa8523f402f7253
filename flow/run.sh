#!/usr/bin/env bash
# kt_ctrl through the stock flow
set -euo pipefail

if [[ ! -f flow/config.mk || -z "${FLOW_HOME:-}" ]]; then
  echo "flow: run from the repository root, with FLOW_HOME set" >&2
  exit 1
fi

# signoff runs this bench once for each corner of its rows, side by side, and the flow is the
# same in each, so every run gets its own folder under build/flow.
root=$(pwd)
run=${SIGNOFF_CORNER:-local}
work=$root/build/flow/${run//[^A-Za-z0-9_]/_}
results=$work/results/sky130hd/kt_ctrl/base
logs=$work/logs/sky130hd/kt_ctrl/base
reports=$work/reports/sky130hd/kt_ctrl/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Start from a clean folder
rm -rf "$work"
mkdir -p "$work"

# Run the flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage ($run)"
  if ! "${orfs[@]}" "$stage" >> "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "flow: stage $stage failed ($work/flow.log)" >&2
    exit 1
  fi
done

# Judge slack at each corner, one corner loaded at a time
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  lib=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  if [[ -z "$lib" || ! -f "$lib" ]]; then
    echo "flow: no Liberty file for the $corner corner" >&2
    exit 1
  fi
  echo "flow: slack at $corner ($(basename "$lib"))"
  if ! KT_LIB=$lib KT_ODB=$results/6_final.odb KT_SPEF=$results/6_final.spef \
      KT_SDC=$root/flow/kt_ctrl.sdc KT_FLOW_DIR=$root/flow \
      openroad -no_splash -exit -threads 1 "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1; then
    tail -20 "$work/slack_$corner.log" >&2
    echo "flow: slack at $corner failed ($work/slack_$corner.log)" >&2
    exit 1
  fi
done

# Print the figures
python3 "$root/flow/flow_figures.py" "$work/slack_slow.log" "$work/slack_fast.log" \
  "$logs/5_2_route.json" "$reports/5_route_drc.rpt"
