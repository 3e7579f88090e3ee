#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# table.py  corner-by-row table of a signoff values file
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.measure import MeasureError  # noqa: E402
from model.temperature import read_table  # noqa: E402

if len(sys.argv) != 2:
    sys.exit("usage: table.py VALUES_CSV")

try:
    values = read_table(sys.argv[1])
except MeasureError as error:
    sys.exit(f"table.py: {error}")
if not values:
    sys.exit(f"table.py: no rows in {sys.argv[1]}")

rows = list(dict.fromkeys(row for row, _ in values))
corners = list(dict.fromkeys(corner for _, corner in values))


# signoff leaves a row out where its run gave no figure; that shows as a dash.
def cell(corner, row):
    value = values.get((row, corner))
    return "-" if value is None else f"{value:.4g}"


width = max(len(row) for row in rows) + 2
print("corner".ljust(18) + "".join(row.rjust(width) for row in rows))
for corner in corners:
    print(corner.ljust(18) + "".join(cell(corner, row).rjust(width) for row in rows))
