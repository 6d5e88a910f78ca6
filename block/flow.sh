#!/usr/bin/env bash
# ------------------------------------------------------------------------
# flow.sh    ORFS stage by stage for an mrl block
# ------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$(realpath "${1:-$root/block/config.mk}")
work=$root/build/block

# Clear MAKEFLAGS to keep the project's -j away from ORFS. NUM_CORES sets OpenROAD's threads.
orfs() {
  MAKEFLAGS= make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
    PLATFORM_DIR="$root/platform/mrl" WORK_HOME="$work" NUM_CORES="$(nproc)" "$@"
}

# Stage result copied from the stage before
pass_on() {
  local from=$1 to=$2
  echo "flow.sh: $to is $from, copied (no buffer in the library)"
  cp "$results/$from" "$results/$to"
}

rm -rf "$work"
mkdir -p "$work"
results=$(orfs -s print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')

# The do- targets skip make's out-of-date checks, which with SYNTH_NETLIST_FILES would rerun every stage
# from synthesis. Resize and CTS stop at once with no buffer (RSZ-0022, RSZ-0110), so each is passed on
# as a copy of the stage before.
orfs synth
orfs do-floorplan
orfs do-3_1_place_gp_skip_io do-3_2_place_iop do-3_3_place_gp
pass_on 3_3_place_gp.odb 3_4_place_resized.odb
orfs do-3_5_place_dp do-3_place do-3_place.sdc
pass_on 3_place.odb 4_1_cts.odb
pass_on 3_place.odb 4_cts.odb
pass_on 3_place.sdc 4_cts.sdc
orfs do-route
orfs do-finish
orfs do-gds

# Results for signoff and the picture
cp "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.def" "$work/"
echo "flow.sh: $work/6_final.odb, 6_final.gds"
