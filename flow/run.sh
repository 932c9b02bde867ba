#!/usr/bin/env bash
# Band calibration flow run
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=${FLOW_HOME:-}/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/band_cal/base
cores=${FLOW_CORES:-2}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Tools and kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -d "$platform" ] || fail "the flow has no ihp-sg13g2 platform"
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done
[ -x /usr/bin/time ] || fail "/usr/bin/time is missing"

# Fresh work folder
# Every run starts from synthesis, so a changed configuration is never mixed with old results.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta" \
  "$work/stage_times.txt" "$work/run_time.txt"
mkdir -p "$work/sta"

# Run-time copy of the configuration
config=$work/config
rm -rf "$config"
mkdir -p "$config"
cp "$root"/flow/config.mk "$root"/flow/constraint.sdc "$root"/flow/*.tcl "$config"/
export BAND_CAL_ROOT=$root
cd "$work"
log=$work/flow.log
: > "$log"

# Kit's stock OpenROAD flow, one stage at a time
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! /usr/bin/time -a -o "$work/stage_times.txt" -f "$stage %e s %M kB" \
       make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$config/config.mk" \
         WORK_HOME="$work" NUM_CORES="$cores" "$stage" >> "$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "the $stage stage failed, see $log"
  fi
done
end=$(date +%s)
peak=$(awk '{ if ($4 > m) m = $4 } END { print m + 0 }' "$work/stage_times.txt")
echo "wall_s $((end - start)) peak_kB $peak" > "$work/run_time.txt"
echo "flow: stock flow done in $((end - start)) s, peak memory $((peak / 1024)) MB"

# Timing at the slow and fast Liberty corners and power at typical, one corner per session
for corner in slow fast typ; do
  case $corner in
    slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) libs=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  echo "flow: timing at $corner"
  if ! STA_CORNER=$corner STA_LIBS=$libs STA_ODB=$results/6_final.odb \
       STA_SPEF=$results/6_final.spef STA_SDC=$config/constraint.sdc \
       STA_REPORT=$work/sta/$corner.rpt \
       openroad -exit -no_init -threads "$cores" "$config/sta.tcl" > "$work/sta/$corner.log" 2>&1; then
    tail -n 20 "$work/sta/$corner.log" >&2
    fail "timing at $corner failed"
  fi
done
touch "$work/sta/done"
echo "flow: reports in $work/sta"
