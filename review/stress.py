#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stress.py  schematic variant carrying the drawn sa and sb
# ----------------------------------------------------------------------------
import json
import pathlib
import re
import sys
from collections import defaultdict

if len(sys.argv) != 3:
    sys.exit("usage: stress.py FINGERS_JSON OTA_SP (rewritten in place)")
fingers_path, netlist_path = map(pathlib.Path, sys.argv[1:])

by_device = defaultdict(list)
for finger in json.loads(fingers_path.read_text()):
    by_device[finger["device"]].append(finger)

# Each drawn MOS instance becomes one instance per finger, with the finger's
# width, sa and sb, and its share of the junctions by width.
JUNCTIONS = ("as", "ad", "ps", "pd")
lines, out, split = netlist_path.read_text().splitlines(), [], 0
for line in lines:
    words = line.split()
    if not words or words[0] not in by_device or "__cap_" in line:
        out.append(line)
        continue
    params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
    head = line.split(" w=")[0] if " w=" in line else sys.exit(f"no w= in {words[0]}")
    fingers = by_device[words[0]]
    total = sum(f["w"] for f in fingers)
    if abs(total - float(params["w"])) > 0.01:
        sys.exit(f"{words[0]}: drawn width {total} against w={params['w']}")
    for k, finger in enumerate(fingers):
        share = finger["w"] / total
        junctions = " ".join(f"{key}={float(params[key]) * share:.5g}" for key in JUNCTIONS)
        name = f"{words[0]}f{k}"
        out.append(f"{name} {head[len(words[0]):].strip()} w={finger['w']:g} l={params['l']} "
                   f"{junctions} sa={finger['sa']:g} sb={finger['sb']:g}")
    split += 1

missing = [name for name in by_device if not any(l.split()[:1] == [name] for l in lines)]
if missing:
    sys.exit(f"drawn devices not in {netlist_path}: {missing}")
netlist_path.write_text("\n".join(out) + "\n")
print(f"{netlist_path}: {split} instances split into {sum(len(v) for v in by_device.values())} fingers with sa and sb")
