# ----------------------------------------------------------------------------
# variant.sh  copy of the sources for a review variant
# ----------------------------------------------------------------------------
# Sourced by the review scripts, which set out to their output folder.

# A variant is a copy of the circuits, benches, configurations and drawn OTA,
# changed by the commands that follow its creation. A change to ota.sp
# reaches the simulation only with --schematic, because the filter's rows
# otherwise simulate the extracted OTA.
variant() {
  local dir="$out/$1"
  mkdir -p "$dir/build"
  cp -r circuits benches review signoff crossings layout "$dir/"
  cp -r build/gds "$dir/build/"
  echo "$dir"
}
