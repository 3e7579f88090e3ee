#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  design-review diagnostic runs
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/review
rm -rf "$out"
mkdir -p "$out"
summary="$out/summary.txt"

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source review/variant.sh

# run LABEL DIR BENCH CORNER [signoff sim options]
# A variant is expected to miss rows, so signoff's exit status is printed
# rather than ending the script.
run() {
  local label=$1 dir=$2 bench=$3 corner=$4 status=0
  shift 4
  echo "== $label" | tee -a "$summary"
  (cd "$dir" && signoff sim signoff/lowpass.toml "$bench" --corner "$corner" --out "build/review.$bench.$corner" "$@") \
    > "$out/last.txt" 2>&1 || status=$?
  grep -v "^Not a sign-off" "$out/last.txt" | tee -a "$summary"
  [ "$status" = 0 ] || echo "signoff sim exit status $status" | tee -a "$summary"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

plain=$(variant plain)

# B1, L3: the specified pair flavour, and the OTA's headroom at the slow corner
for corner in tt ss_cold ff_hot; do
  run "B1 kit pfet_01v8 against pfet_01v8_lvt, $corner" "$plain" kit_pfet "$corner"
done
run "B1, L3 OTA operating point, ss_cold, schematic" "$plain" ota_op ss_cold --schematic

# O1: output-node conductance and junction current, and distortion
for corner in tt ff_hot; do
  run "O1 output node, $corner, schematic" "$plain" outnode "$corner" --schematic
done
run "O1 thd15, tt" "$plain" thd15 tt
run "O1 thd60, tt" "$plain" thd60 tt

# O2: rejection with and without the neutralising dividers
run "O2 function with dividers, tt" "$plain" function tt
bare=$(variant no_neutraliser)
# the dividers' capacitors, pseudo-resistors, dummies and well diodes
sed -i -E 's/^(xcn|xrn|xdn|dw(rp|rn|np|nn))/* \1/' "$bare"/circuits/lowpass.sp
run "O2 function without dividers, tt" "$bare" function tt

# O3: distortion with the CMFB halves' bulks on VCM
flat=$(variant halves_on_vcm)
# the NMOS output-side CMFB halves with their bulks on VCM; the PMOS halves
# keep sensing, so that the common-mode loop stays closed
sed -i -E '/^xm(4|7)[ab]/s/ sen[pn] / vcm  /' "$flat"/circuits/ota.sp
run "O3 thd60 with the halves' bulks on VCM, tt, schematic" "$flat" thd60 tt --schematic
run "O3 thd60 as designed, tt, schematic" "$plain" thd60 tt --schematic

# L2: bulk DC and pseudo-resistor corner with and without junction areas
for corner in tt ff_hot; do
  run "L2 pseudo with junction areas, $corner, schematic" "$plain" pseudo "$corner" --schematic
done
dry=$(variant no_junctions)
sed -i -E 's/\b(as|ad|ps|pd)=[0-9.]+/\1=0/g' "$dry"/circuits/*.sp
for corner in tt ff_hot; do
  run "L2 pseudo without junction areas, $corner, schematic" "$dry" pseudo "$corner" --schematic
done

# R1: bulk DC with and without the well diodes
dry_wells=$(variant no_wells)
sed -i -E '/^xwells/,/ota_wells$/s/^/* /' "$dry_wells"/circuits/lowpass.sp
for corner in tt ss_cold ff_hot; do
  run "R1 pseudo with the well diodes, $corner" "$plain" pseudo "$corner"
  run "R1 pseudo without the well diodes, $corner" "$dry_wells" pseudo "$corner"
done
run "R1 kit well diodes, ff_hot" "$plain" kit_wells ff_hot

# L4: gmin at the slow corner, and two mismatch samples
loose=$(variant gmin_1e-15)
sed -i 's/gmin=1e-18/gmin=1e-15/' "$loose"/benches/*.sp
tight=$(variant gmin_1e-19)
sed -i 's/gmin=1e-18/gmin=1e-19/' "$tight"/benches/*.sp
for bench in pseudo cm; do
  run "L4 $bench with gmin 1e-15, ss_cold" "$loose" "$bench" ss_cold
  run "L4 $bench with gmin 1e-18, ss_cold" "$plain" "$bench" ss_cold
  run "L4 $bench with gmin 1e-19, ss_cold" "$tight" "$bench" ss_cold
done
run "L4 two mismatch samples, tt" "$plain" mismatch tt --samples 2

# L5: both ranges' 1 Hz gains and the range ratio
run "L5 ac, tt" "$plain" ac tt

# R17: the 15 Hz third harmonic split into its junction and channel terms
# Each sense pin is driven by an ideal copy of its output, so the CMFB halves'
# junction current and the sense wells' diodes no longer load the outputs,
# while the halves' channels still follow them.
buffered=$(variant buffered_sense)
sed -i -E 's/^(xcore +vdd vss inp inn outp outn vcm iref range xp xn) xp xn outp outn (lowpass_core)$/\1 bxp bxn boutp boutn \2\nebxp    bxp   vss xp   vss 1\nebxn    bxn   vss xn   vss 1\neboutp  boutp vss outp vss 1\neboutn  boutn vss outn vss 1/' "$buffered"/circuits/lowpass.sp
grep -q "^eboutn" "$buffered"/circuits/lowpass.sp
run "R17 thd15 as designed, tt, schematic" "$plain" thd15 tt --schematic
run "R17 thd15 with the sense pins buffered, tt, schematic" "$buffered" thd15 tt --schematic

# R23: the output halves' junctions split between the NMOS p-wells and the
# PMOS n-wells, by scaling each group's strips beyond the gate edge, and by
# strips of either kind added on OUT outside the OTAs
for corner in tt ff_hot; do
  run "R23 strip junction currents, $corner" "$plain" kit_strip "$corner"
done
run "R23 thd15 as designed, tt, schematic" "$plain" thd15 tt --schematic
for scale in 0 0.5 2; do
  nmos=$(variant "nmos_strips_$scale")
  python3 review/junction_scale.py "$nmos"/circuits/ota.sp "$scale" 'xm(4|7)[ab][0-9]'
  run "R23 thd15 with the NMOS output halves' strips times $scale, tt, schematic" "$nmos" thd15 tt --schematic
  pmos=$(variant "pmos_strips_$scale")
  python3 review/junction_scale.py "$pmos"/circuits/ota.sp "$scale" 'xm(14|16)[ab][0-9]'
  run "R23 thd15 with the PMOS output halves' strips times $scale, tt, schematic" "$pmos" thd15 tt --schematic
done
for kind in nfet pfet; do
  added=$(variant "added_${kind}_strips")
  if [ "$kind" = nfet ]; then rail=vss; length=6.3; else rail=vdd; length=1; fi
  strips=""
  for node in outp outn; do
    for copy in 0 1; do
      strips+="xadd${node}${copy} $rail $rail $rail $node sky130_fd_pr__${kind}_01v8_lvt w=1.26 l=$length as=0.3654 ad=0.3654 ps=3.1 pd=3.1\n"
    done
  done
  sed -i "s/^cwoutp /${strips}cwoutp /" "$added"/circuits/lowpass.sp
  grep -q "^xaddoutn1 " "$added"/circuits/lowpass.sp
  run "R23 thd15 with four $kind end strips on each output, tt, schematic" "$added" thd15 tt --schematic
done

# R8: diffusion-end stress. Magic extracts no sa or sb, so a variant of the
# schematic carries each drawn finger's sa and sb, as layout/ota.py wrote them.
stressed=$(variant drawn_stress)
python3 review/stress.py build/gds/ota_fingers.json "$stressed"/circuits/ota.sp
run "R8 ota_offset as designed, tt, schematic" "$plain" ota_offset tt --schematic
run "R8 ota_offset with the drawn sa and sb, tt, schematic" "$stressed" ota_offset tt --schematic

# R22: the common-mode loop's margin where its gain crosses one, and its gain
# at 0.1 Hz
for corner in tt ss_cold ff_hot; do
  run "R22 cmloop, $corner" "$plain" cmloop "$corner"
done

# R24: VCM's current
for corner in tt ss_cold ff_hot; do
  run "R24 cm with VCM's current, $corner" "$plain" cm "$corner"
done

# R25: input bulks and 60 Hz gain after power-up from zero supply
for corner in ss_cold tt; do
  run "R25 powerup, $corner" "$plain" powerup "$corner"
done

echo "summary in $summary"
