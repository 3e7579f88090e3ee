#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# junctions_70c.sh  output-junction variants at the 70 C crossings
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

jobs=${JOBS:-6}
out=build/junctions_70c
corners=tt,ff_hot,tt_hot_low_vdd,tt_hot_high_vdd,ss_hot_low_vdd,ss_hot_high_vdd,ff_hot_low_vdd,ff_hot_rc_high,ss_hot_rc_low
rm -rf "$out"
mkdir -p "$out"

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source review/variant.sh

# Every variant changes ota.sp, so every run takes the OTA's schematic. A
# variant misses rows by design, so signoff's exit status is not checked;
# a run without a figure shows as a dash in the table.
run() {
  local label=$1 dir=$2
  (cd "$dir" && signoff sim crossings/lowpass.toml ac thd60 thd15 --corner "$corners" \
    --schematic -j "$jobs" --out build/spec) > "$dir/spec.log" 2>&1 || true
  (cd "$dir" && signoff sim signoff/lowpass.toml outnode --corner tt --at temp=70 \
    --schematic --out build/outnode) > "$dir/outnode.log" 2>&1 || true
  {
    echo "== $label"
    grep -o "conductance_ns=[0-9.eE+-]*" "$dir/outnode.log" | sed 's/^/outnode tt 70 C, 300 Hz range: /' || true
    python3 review/table.py "$dir/build/spec/spec/values.csv"
    echo
  } | tee -a "$out/summary.txt"
}

# Replica junctions: an off device with both diffusions on a reference
# mirror's mid node, in a sense well. An NMOS sits in the p-well of the
# output that its reference drives up; its junction current enters the
# reference and leaves the mirror's outputs multiplied, so it acts against
# the output junctions. A PMOS sits in the n-well of the other output.
replicas() {
  local file=$1 kind=$2 width=$3 area=$4 perimeter=$5 devices lines="" name node gate well last
  if [ "$kind" = nfet ]; then
    devices="xm3r m3 vss senp,xm5r m5 vss senn"
  else
    devices="xm13r m13 vdd senn,xm15r m15 vdd senp"
  fi
  while read -r name node gate well; do
    lines+="$(printf '%-7s %-4s %-4s %-4s %s' "$name" "$node" "$gate" "$node" "$well")"
    lines+=" sky130_fd_pr__${kind}_01v8_lvt w=$width l=0.5 as=$area ad=$area ps=$perimeter pd=$perimeter\\n"
    last=$name
  done <<< "${devices//,/$'\n'}"
  sed -i "s/^\\.ends ota$/${lines}.ends ota/" "$file"
  grep -q "^$last " "$file"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

run "as designed" "$(variant plain)"

# Attempt 1: replicas sized so that the output conductance cancels at tt 70 C
dir=$(variant nfet_1.26)
replicas "$dir"/circuits/ota.sp nfet 1.26 0.3654 3.1
run "attempt 1, NMOS replicas W 1.26 um" "$dir"

# Attempt 2: weaker replicas, down to the smallest diffusion. Attempt 3:
# PMOS replicas on the PMOS references.
for trial in "2 nfet NMOS 0.84" "2 nfet NMOS 0.42" "3 pfet PMOS 1.26" "3 pfet PMOS 2.52"; do
  read -r attempt kind label width <<< "$trial"
  dir=$(variant "${kind}_$width")
  replicas "$dir"/circuits/ota.sp "$kind" "$width" "$(echo "$width * 0.29" | bc -l)" "$(echo "2 * $width + 0.58" | bc -l)"
  run "attempt $attempt, $label replicas W $width um" "$dir"
done

# Attempt 2 as a what-if below the smallest diffusion, with its geometry
# scaled
dir=$(variant nfet_what_if)
replicas "$dir"/circuits/ota.sp nfet 0.42 0.0435 0.88
run "attempt 2, what-if: NMOS replicas of a 0.15 um diffusion (not drawable)" "$dir"

# Diagnostic with ideal sources, not a design: each node gives up half the
# difference of the two sense wells' currents of its OTA, which cancels the
# wells' differential current and leaves their common-mode current.
dir=$(variant ideal_cancel)
python3 - "$dir"/circuits/lowpass.sp <<'EOF'
import sys
path = sys.argv[1]
text = open(path).read()
old = "xcore   vdd vss inp inn outp outn vcm iref range xp xn xp xn outp outn lowpass_core\n"
new = ("xcore   vdd vss inp inn outp outn vcm iref range xp xn sxp sxn soutp soutn lowpass_core\n"
       "vsxp    xp   sxp  0\nvsxn    xn   sxn  0\nvsop    outp soutp 0\nvson    outn soutn 0\n"
       "bxp     xp   vss  i = (i(vsxn) - i(vsxp)) / 2\nbxn     xn   vss  i = (i(vsxp) - i(vsxn)) / 2\n"
       "bop     outp vss  i = (i(vson) - i(vsop)) / 2\nbon     outn vss  i = (i(vsop) - i(vson)) / 2\n")
if old not in text:
    sys.exit("lowpass instance not found")
open(path, "w").write(text.replace(old, new))
EOF
run "diagnostic, ideal cancellation of the sense wells' differential current" "$dir"

echo "summary in $out/summary.txt"
