#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coupling.py  bulk coupling to the inputs and outputs, extracted OTA
# ----------------------------------------------------------------------------
import pathlib
import sys
from collections import defaultdict

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "extracted" / "ota.spice"
TOLERANCE = 0.10

# bp's side of the OTA against bn's
COUNTERPART = {"inp1": "inn1", "inp2": "inn2", "inn1": "inp1", "inn2": "inp2", "outp": "outn", "outn": "outp"}

if not EXTRACTED.exists():
    sys.exit(f"{EXTRACTED}: missing; run signoff extract signoff/ota.toml ota")

coupling = defaultdict(float)
for line in EXTRACTED.read_text().splitlines():
    fields = line.split()
    if len(fields) == 4 and fields[0][0].lower() == "c":
        coupling[frozenset(fields[1:3])] += float(fields[3])

print(f"{EXTRACTED.relative_to(ROOT) if EXTRACTED.is_relative_to(ROOT) else EXTRACTED}")
print(f"{'bp to':8} {'fF':>9}   {'bn to':8} {'fF':>9}   {'bn/bp':>7}")
apart = []
for net, other in COUNTERPART.items():
    to_bp = coupling[frozenset(("bp", net))] * 1e15
    to_bn = coupling[frozenset(("bn", other))] * 1e15
    if to_bp == to_bn:
        ratio = 1.0
    elif to_bp == 0:
        ratio = float("inf")
    else:
        ratio = to_bn / to_bp
    print(f"{net:8} {to_bp:9.4f}   {other:8} {to_bn:9.4f}   {ratio:7.3f}")
    if abs(ratio - 1) > TOLERANCE:
        apart.append(f"bp-{net} against bn-{other}")

if apart:
    sys.exit(f"bulk couplings differ by more than {TOLERANCE:.0%}: {', '.join(apart)}")
print(f"every bulk coupling agrees with its counterpart within {TOLERANCE:.0%}")
