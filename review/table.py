#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# table.py  corner-by-row table of a signoff values file
# ----------------------------------------------------------------------------
import csv
import sys

if len(sys.argv) != 2:
    sys.exit("usage: table.py VALUES_CSV")

try:
    records = list(csv.DictReader(open(sys.argv[1])))
except OSError as error:
    sys.exit(f"table.py: {error}")
if not records or not {"row", "where", "value"} <= set(records[0]):
    sys.exit(f"table.py: no rows in {sys.argv[1]}")

rows, corners, values = [], [], {}
for record in records:
    if record["row"] not in rows:
        rows.append(record["row"])
    if record["where"] not in corners:
        corners.append(record["where"])
    values[record["where"], record["row"]] = record["value"]


# A run that left no figure shows as a dash.
def cell(corner, row):
    value = values.get((corner, row), "")
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return "-"


width = max(len(row) for row in rows) + 2
print("corner".ljust(18) + "".join(row.rjust(width) for row in rows))
for corner in corners:
    print(corner.ljust(18) + "".join(cell(corner, row).rjust(width) for row in rows))
