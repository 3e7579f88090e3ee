#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  shortest benches at the crossing corners
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

jobs=${JOBS:-3}
corners="ss_cold_rc_typ ff_hot_low_vdd ff_hot_rc_high ss_hot_rc_low
         tt_hot_low_vdd tt_hot_high_vdd ss_hot_low_vdd ss_hot_high_vdd"
out=build/crossings/all

# Other corners of crossings/corners.toml can be named on the command line.
if [ $# -gt 0 ]; then
  corners="$*"
  out=build/crossings/$(echo "$*" | tr ' ' '+')
fi

# Configuration and bench, one pair a line
benches="
crossings/lowpass.toml startup
crossings/lowpass.toml power
crossings/lowpass.toml ac
crossings/lowpass.toml thd60
crossings/lowpass.toml thd15
crossings/lowpass.toml cm
crossings/ota.toml     ota_cm
"

rm -rf "$out"
mkdir -p "$out"

# ----------------------------------------------------------------------------
# State of the tree
# ----------------------------------------------------------------------------

# The design files are fingerprinted before and after the runs, because they
# are edited while the runs go on and a record must come from one version.
fingerprint() {
  { git rev-parse HEAD
    find circuits benches review signoff crossings layout -type f -exec md5sum {} + 2>/dev/null | sort
  } | md5sum | cut -d' ' -f1
}

tree=clean
changes=$(git status --porcelain -- circuits benches review signoff crossings layout | awk '{print $2}' | xargs)
[ -z "$changes" ] || tree="uncommitted changes in $changes"
{
  echo "commit $(git log -1 --format=%h)"
  echo "tree $tree"
  echo "fingerprint $(fingerprint)"
} > "$out/state.txt"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A bench that misses a row or fails to run is recorded, and the next starts.
run() {
  local config=$1 bench=$2 corner=$3 status=0 start=$SECONDS
  signoff sim "$config" "$bench" --corner "$corner" --out "$out/$bench.$corner" \
    > "$out/$bench.$corner.log" 2>&1 || status=$?
  echo "$status $((SECONDS - start))" > "$out/$bench.$corner.rc"
}

start=$SECONDS
running=0
for corner in $corners; do
  while read -r config bench; do
    [ -n "$bench" ] || continue
    echo "$config $bench $corner" >> "$out/runs.txt"
    if [ "$running" -ge "$jobs" ]; then
      wait -n
      running=$((running - 1))
    fi
    run "$config" "$bench" "$corner" &
    running=$((running + 1))
  done <<< "$benches"
done
wait

echo "fingerprint_after $(fingerprint)" >> "$out/state.txt"

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

python3 crossings/summary.py "$out"
status=$?
echo "$((SECONDS - start)) s on $jobs cores, logs in $out"
exit "$status"
