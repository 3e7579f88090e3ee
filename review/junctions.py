#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# junctions.py  schematic junction areas against the extracted OTA
# ----------------------------------------------------------------------------
import pathlib
import re
import sys
from collections import defaultdict

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "ota.sp"
EXTRACTED = ROOT / "build" / "extracted" / "ota.spice"
TOLERANCE = 0.001


def groups(path):
    """MOS devices by model, gate, bulk, L and terminal nets, with W and the
    junction area and perimeter on each terminal net summed.

    Keyed by terminal net rather than by source and drain, because Magic
    names either end the drain.
    """
    found = defaultdict(lambda: defaultdict(float))
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x" or "fet_" not in line:
            continue
        plain = [word for word in words[1:] if "=" not in word]
        drain, gate, source, bulk, model = plain[:5]
        params = {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", line)}
        key = (model.split("__")[-1], gate, bulk, round(params["l"], 3), tuple(sorted((drain, source))))
        sums = found[key]
        sums["w"] += params["w"]
        sums[f"area {drain}"] += params.get("ad", 0.0)
        sums[f"perimeter {drain}"] += params.get("pd", 0.0)
        sums[f"area {source}"] += params.get("as", 0.0)
        sums[f"perimeter {source}"] += params.get("ps", 0.0)
    return found


if not EXTRACTED.exists():
    sys.exit(f"{EXTRACTED}: missing; run signoff extract signoff/ota.toml ota")

drawn, written = groups(EXTRACTED), groups(SCHEMATIC)
apart = 0
for key in sorted(set(drawn) | set(written)):
    for figure in sorted(set(drawn[key]) | set(written[key])):
        if abs(drawn[key][figure] - written[key][figure]) > TOLERANCE:
            model, gate, bulk, length, nets = key
            print(f"{model} gate {gate} bulk {bulk} l={length} {'/'.join(nets)}: {figure} "
                  f"schematic {written[key][figure]:.4f}, extracted {drawn[key][figure]:.4f}")
            apart += 1

print(f"{len(drawn)} groups extracted, {len(written)} in the schematic, {apart} figures apart")
sys.exit(1 if apart else 0)
