# ----------------------------------------------------------------------------
# summary.py  table of the crossing runs and their verdicts
# ----------------------------------------------------------------------------

import csv
import os
import re
import sys
import tomllib
import traceback

MET, MISSED, NO_RESULT = "met", "MISSED", "NO RESULT"

ROW = re.compile(r"^row (\S+), (met|missed)(?: on the \S+)?: (\S+) ?([^ (]*) \(.*\) at \S+")
OTHER_ROW = re.compile(r"^row (\S+), (.*)")
FOOTER = re.compile(r"^Not a sign-off\. ([^;]+);")
NO_VALUE = re.compile(r"^\S+: not measured: \d+ of \d+ runs gave no value: at \S+, ")


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def scoped_rows(path, seen=None):
    """Rows that the specification holds at named corners only."""
    seen = set() if seen is None else seen
    if path in seen or not os.path.exists(path):
        return {}
    seen.add(path)
    with open(path, "rb") as file:
        config = tomllib.load(file)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = {}
    for include in includes:
        rows.update(scoped_rows(include, seen))
    for spec in config.get("spec", []):
        if "corners" in spec:
            rows[spec["name"]] = spec["corners"]
    return rows


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def read_run(out, config, bench, corner, scopes):
    name = f"{bench}.{corner}"
    log_path = os.path.join(out, name + ".log")
    status_path = os.path.join(out, name + ".rc")
    run = {"config": config, "bench": bench, "corner": corner, "rows": [],
           "seconds": "", "netlist": "", "verdict": NO_RESULT, "reason": ""}

    if not os.path.exists(status_path) or not os.path.exists(log_path):
        run["reason"] = "no log, the run did not finish"
        return run
    status, seconds = open(status_path).read().split()
    run["seconds"] = seconds
    lines = open(log_path, errors="replace").read().splitlines()

    unjudged = []
    for line in lines:
        match = ROW.match(line)
        if match:
            row, judged, value, unit = match.groups()
            scope = scopes.get(row)
            verdict = MISSED if judged == "missed" else MET
            if scope and corner not in scope:
                verdict = judged + ", " + " ".join(scope) + " only"
            run["rows"].append({"row": row, "value": value, "unit": unit,
                                "judged": judged, "verdict": verdict})
            continue
        match = FOOTER.match(line)
        if match:
            run["netlist"] = match.group(1).lower()
        match = OTHER_ROW.match(line)
        if match:
            row, text = match.groups()
            run["rows"].append({"row": row, "value": "", "unit": "", "judged": "", "verdict": NO_RESULT})
            unjudged.append(f"{row}: {text}")

    # A verdict needs every row judged and an exit status that agrees with it.
    # Rows held at other corners only are shown but decide nothing.
    errors = [line for line in lines if "SIGNOFF ERROR" in line or "Error" in line]
    judged_missed = any(row["judged"] == "missed" for row in run["rows"])
    binding_missed = any(row["verdict"] == MISSED for row in run["rows"])
    if unjudged:
        run["reason"] = unjudged[0]
    elif not run["rows"]:
        run["reason"] = errors[0] if errors else f"no row judged (exit status {status})"
    elif status == ("1" if judged_missed else "0"):
        run["verdict"] = MISSED if binding_missed else MET
    else:
        run["reason"] = errors[0] if errors else f"exit status {status} does not match the rows"
    return run


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def main(out):
    state = dict(line.split(" ", 1) for line in open(os.path.join(out, "state.txt")).read().splitlines())
    plan = [line.split() for line in open(os.path.join(out, "runs.txt")) if line.strip()]
    scopes = {}
    for config in sorted({config for config, _, _ in plan}):
        scopes.update(scoped_rows(config))
    runs = [read_run(out, config, bench, corner, scopes) for config, bench, corner in plan]

    changed = state["fingerprint"] != state.get("fingerprint_after")
    lines = [f"commit {state['commit']}, {state['tree']}", ""]
    header = ("corner", "bench", "netlists", "row", "figure", "unit", "verdict")
    table = []
    for run in runs:
        where = (run["corner"], run["bench"], run["netlist"] or "-")
        if run["verdict"] == NO_RESULT:
            reason = NO_VALUE.sub("", run["reason"])
            reason = reason if len(reason) <= 100 else reason[:97] + "..."
            table.append(where + ("-", "-", "", f"{NO_RESULT}: {reason}"))
        for row in run["rows"]:
            if row["verdict"] != NO_RESULT:
                table.append(where + (row["row"], row["value"], row["unit"], row["verdict"]))
    widths = [max(len(str(entry[column])) for entry in table + [header]) for column in range(len(header) - 1)]
    for entry in [header] + table:
        lines.append("  ".join(str(value).ljust(width) for value, width in zip(entry, widths)) + "  " + entry[-1])

    counts = {verdict: sum(run["verdict"] == verdict for run in runs) for verdict in (MET, MISSED, NO_RESULT)}
    lines += ["", f"{len(runs)} runs: {counts[MET]} met, {counts[MISSED]} missed a row, "
                  f"{counts[NO_RESULT]} gave no result"]
    if changed:
        lines.append("the circuits, benches or configurations changed during the run, so it records no one commit")

    text = "\n".join(lines) + "\n"
    print(text, end="")
    with open(os.path.join(out, "summary.txt"), "w") as file:
        file.write(text)
    with open(os.path.join(out, "summary.csv"), "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header + ("seconds",))
        for run in runs:
            for row in run["rows"] or [{"row": "", "value": "", "unit": "", "verdict": NO_RESULT}]:
                writer.writerow((run["corner"], run["bench"], run["netlist"], row["row"],
                                 row["value"], row["unit"], row["verdict"], run["seconds"]))

    if counts[NO_RESULT] or changed:
        return 2
    return 1 if counts[MISSED] else 0


# A summary that fails must not read as a missed row, which is status 1.
if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1]))
    except Exception:
        traceback.print_exc()
        sys.exit(2)
