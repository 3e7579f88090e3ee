#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# junction_scale.py  schematic variant with scaled strip junctions
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

if len(sys.argv) < 4:
    sys.exit("usage: junction_scale.py OTA_SP SCALE DEVICE_PATTERN... (rewritten in place)")
path, scale, patterns = pathlib.Path(sys.argv[1]), float(sys.argv[2]), sys.argv[3:]


# The kit's MOS models take ps and pd with the gate edge included and drop W
# from them, so only the free edges beyond W are scaled. A scale of zero
# would read as no geometry at all, for which the models substitute their
# own large defaults, so the smallest scale taken is 1e-3.
def scaled(line):
    width = float(re.search(r"\bw=([0-9.]+)", line).group(1))
    factor = max(scale, 1e-3)

    def one(match):
        key, value = match.group(1), float(match.group(2))
        if key in ("as", "ad"):
            return f"{key}={value * factor:.6g}"
        return f"{key}={width + (value - width) * factor:.6g}"

    return re.sub(r"\b(as|ad|ps|pd)=([0-9.eE+-]+)", one, line)


count, out = 0, []
for line in path.read_text().splitlines():
    words = line.split()
    if words and any(re.fullmatch(pattern, words[0]) for pattern in patterns):
        line, count = scaled(line), count + 1
    out.append(line)
if count == 0:
    sys.exit(f"no device of {' '.join(patterns)} in {path}")
path.write_text("\n".join(out) + "\n")
