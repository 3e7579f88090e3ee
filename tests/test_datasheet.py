# ----------------------------------------------------------------------------
# test_datasheet.py  written results and the generator's refusals
# ----------------------------------------------------------------------------

import csv
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from model import datasheet, temperature
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss_cold", "ff_hot")
FILTER_CELLS = ("* The cells of bench {bench}\n* ota, extracted by Magic\n.subckt ota vdd vss\n.ends\n"
                "* bias\n.subckt bias vdd vss\n.ends\n")
OTA_CELLS = "* The cells of bench {bench}\n* ota, extracted by Magic\n.subckt ota vdd vss\n.ends\n"
STALE = "Text of an earlier run"


# ----------------------------------------------------------------------------
# Runs from the case file
# ----------------------------------------------------------------------------

def case():
    sections, current = {}, None
    for line in (CASES / "datasheet_runs.txt").read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line.startswith("["):
            current = sections.setdefault(line.strip("[]"), [])
        elif line:
            current.append(line.split())
    return sections


def all_rows():
    found = {}
    for config in (datasheet.CONFIG, datasheet.OTA_CONFIG):
        found.update({row.name: row for row in temperature.rows(config, None, None, stretch=True)})
    return found


def write_run(folder, entries, cells, rows, pending, statistics=()):
    spec = folder / "spec"
    figures = {}
    for bench, name, *values in entries:
        for corner, value in zip(CORNERS, values):
            if value != "-":
                figures.setdefault((bench, corner), {})[name] = value
    for (bench, corner), printed in figures.items():
        run = spec / bench / corner
        run.mkdir(parents=True)
        log = "command.log" if bench == "model" else "run.log"
        (run / log).write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
        (run / "cells.spice").write_text(cells.format(bench=bench))

    # values.csv as signoff leaves it: no row that a run gave no figure for
    table = [("row", "where", "value", "unit", "netlist")]
    for row in rows.values():
        bench, name = row.figure.split(".", 1)
        held = row.corners or CORNERS
        found = [(corner, figures[bench, corner][name]) for corner in held
                 if name in figures.get((bench, corner), {})]
        if row.samples or (row.name in pending and len(found) < len(held)):
            continue
        table += [(row.name, corner, value, row.unit, "schematic") for corner, value in found]
    for name, corner, value in statistics:
        row = rows[name]
        table.append((name, f"{corner}, {row.statistic} of {row.samples} samples", value, row.unit,
                      "schematic"))
        for index in range(1, row.samples + 1):
            sample = spec / row.figure.split(".")[0] / f"{corner}_sample_{index}"
            sample.mkdir(parents=True, exist_ok=True)
            (sample / "cells.spice").write_text(cells.format(bench="mismatch"))
    with open(spec / "values.csv", "w", newline="") as stream:
        csv.writer(stream).writerows(table)


def report(folder, verdict, not_run, pending, figures=None):
    items = [{"name": name, "status": "fail", "text": "missed at ff_hot", "pending": "missed at ff_hot"}
             for name in pending]
    for item in items:
        if item["name"] == "cm_stability":
            item["text"] = "1 of 3 runs gave no value: at ff_hot, no line 'pm_deg = number' was printed"
    (folder / "report.json").write_text(json.dumps({
        "verdict": verdict, "not_run": not_run, "figures": figures or {},
        "checks": {"spec": {"status": "open" if items else "pass", "items": items}}}))


def documents(folder):
    doc = folder / "doc"
    doc.mkdir()
    lines = ["1 Pins", "======", ""]
    for begin, end in datasheet.SHEET_MARKS.values():
        lines += [begin, "", STALE, "", end, ""]
    (doc / "datasheet.rst").write_text("\n".join(lines))
    (folder / "README.md").write_text("\n".join(["## 3 Results", "", *datasheet.README_MARKS, ""]))
    for plot in datasheet.PLOTS:
        (doc / plot).write_bytes(b"")


@pytest.fixture
def runs(tmp_path):
    sections, rows = case(), all_rows()
    pending = [entry[0] for entry in sections["pending"]]
    write_run(tmp_path / "filter", sections["filter"], FILTER_CELLS, rows, pending,
              [entry for entry in sections["values"]])
    write_run(tmp_path / "power", sections["power"], FILTER_CELLS, rows, [])
    write_run(tmp_path / "ota", sections["ota"], OTA_CELLS, rows, [])
    report(tmp_path / "filter", "PARTIAL", ["lock", "faults"], pending)
    report(tmp_path / "ota", "PASS", [], [], {"ota.area_um2": 34435.44})
    documents(tmp_path)
    commit(tmp_path)
    tones = ["corner,input_mv,output_mv,thd_pct,model_output_mv,model_thd_pct,run"]
    tones += [",".join(entry + ["filter_thd deck"]) for entry in sections["tones"]]
    (tmp_path / "tones.csv").write_text("\n".join(tones) + "\n")
    return tmp_path


def commit(folder, name="datasheet_commit.txt", age=100):
    path = folder / "commit.txt"
    shutil.copy(CASES / name, path)
    stamp = time.time() - age
    os.utime(path, (stamp, stamp))
    return path


def arguments(folder):
    return [str(folder / name) for name in
            ("commit.txt", "filter", "power", "ota", "tones.csv", "doc/datasheet.rst", "README.md")]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------------
# Written parts
# ----------------------------------------------------------------------------

def test_runs_written_with_commit_and_misses(runs):
    datasheet.main(arguments(runs))
    readme = (runs / "README.md").read_text()
    assert "`signoff run signoff/lowpass.toml --only spec` at commit 1a2b3c4" in readme
    assert "| Ratio of the -3 dB frequencies | `ac` | 3.80 | 3.70 | 2.87 (missed) | 3.68 to 4.32 |" in readme
    assert "| Supply power, 300 Hz range | `power` | 92.6 nW | 76.7 nW | 114.5 nW | at most 100 nW at tt |" in readme
    assert "no crossing" not in readme
    assert "| 90.7 deg | 90.3 deg | not measured | at least 45 deg |" in readme
    sheet = (runs / "doc" / "datasheet.rst").read_text()
    assert STALE not in sheet
    words = " ".join(sheet.split())
    assert "ends SIGNOFF PARTIAL" in words and "at commit 1a2b3c4" in words
    assert "   * - Common-mode loop phase margin (tt, ss_cold)" in sheet
    assert "     - -6.00 dB at ff_hot" in sheet


def test_cmloop_names_the_range_without_crossing(runs):
    log = runs / "filter" / "spec" / "cmloop" / "ff_hot" / "run.log"
    log.write_text(log.read_text() + "xota1 in the 75 Hz range: no unity crossing of the loop gain, "
                   "no phase margin\n")
    datasheet.main(arguments(runs))
    readme = (runs / "README.md").read_text()
    assert ("| no crossing in the 75 Hz range (not measured); 121.3 deg in the 300 Hz range |"
            in readme)
    assert "(-6.02 dB at 0.1 Hz" in (runs / "doc" / "datasheet.rst").read_text()


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_dirty_commit_file_refused(runs):
    commit(runs, "datasheet_commit_dirty.txt")
    with pytest.raises(MeasureError, match=r"not committed .*M circuits/ota.sp"):
        datasheet.main(arguments(runs))
    assert STALE in (runs / "doc" / "datasheet.rst").read_text()


def test_commit_file_without_commit_refused(runs):
    edit(runs / "commit.txt", "commit 1a2b3c4\n", "")
    with pytest.raises(MeasureError, match="no commit line"):
        datasheet.main(arguments(runs))


def test_missing_figure_refused(runs):
    edit(runs / "filter" / "spec" / "ac" / "ff_hot" / "run.log", "f3db_ratio = 2.87\n", "")
    with pytest.raises(MeasureError, match="f3db_ratio was not printed"):
        datasheet.main(arguments(runs))
    assert STALE in (runs / "doc" / "datasheet.rst").read_text()


def test_unparsed_figure_refused(runs):
    edit(runs / "filter" / "spec" / "thd60" / "ff_hot" / "run.log", "thd_pct = 1.71", "thd_pct = 1.7l")
    with pytest.raises(MeasureError, match="thd_pct was not printed"):
        datasheet.main(arguments(runs))


def test_missing_model_tone_refused(runs):
    edit(runs / "filter" / "spec" / "model" / "tt" / "command.log", "thd_model_pct = 0.989\n", "")
    with pytest.raises(MeasureError, match="thd_model_pct was not printed"):
        datasheet.main(arguments(runs))


def test_figure_without_pending_row_refused(runs):
    report(runs / "filter", "PARTIAL", ["lock", "faults"], ["thd_60hz"])
    with pytest.raises(MeasureError, match="pm_deg was not printed"):
        datasheet.main(arguments(runs))


def test_figure_missing_at_another_corner_refused(runs):
    edit(runs / "filter" / "spec" / "cmloop" / "tt" / "run.log", "pm_deg = 90.7\n", "")
    with pytest.raises(MeasureError, match="tt/run.log: pm_deg was not printed"):
        datasheet.main(arguments(runs))


def test_missing_tones_refused(runs):
    (runs / "tones.csv").unlink()
    with pytest.raises(MeasureError, match="tones.csv: no such file"):
        datasheet.main(arguments(runs))


def test_tone_missing_at_a_corner_refused(runs):
    path = runs / "tones.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("ss_cold")))
    with pytest.raises(MeasureError, match="no transistor tone at ss_cold"):
        datasheet.main(arguments(runs))


def test_missing_run_folder_refused(runs):
    shutil.rmtree(runs / "power")
    with pytest.raises(MeasureError, match="no such run folder"):
        datasheet.main(arguments(runs))


def test_run_older_than_commit_file_refused(runs):
    commit(runs, age=-100)
    with pytest.raises(MeasureError, match="older than the commit file"):
        datasheet.main(arguments(runs))


def test_values_against_log_refused(runs):
    edit(runs / "filter" / "spec" / "values.csv", "sampler_error,ss_cold,0.671", "sampler_error,ss_cold,0.7")
    with pytest.raises(MeasureError, match="sampler_error at ss_cold: 0.7 in values.csv against 0.671"):
        datasheet.main(arguments(runs))


def test_missed_row_without_departure_refused(runs):
    edit(runs / "filter" / "spec" / "thd15" / "ff_hot" / "run.log", "thd_pct = 0.65", "thd_pct = 1.2")
    edit(runs / "filter" / "spec" / "values.csv", "thd_15hz,ff_hot,0.65", "thd_15hz,ff_hot,1.2")
    with pytest.raises(MeasureError, match="thd_15hz is missed, and section 6 has no line"):
        datasheet.main(arguments(runs))


def test_missing_marks_refused(runs):
    (runs / "README.md").write_text("## 3 Results\n")
    with pytest.raises(MeasureError, match="marks"):
        datasheet.main(arguments(runs))


def test_refusal_exits_non_zero(runs):
    commit(runs, "datasheet_commit_dirty.txt")
    result = subprocess.run([sys.executable, "-m", "model.datasheet", *arguments(runs)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("datasheet: ") and "not committed" in result.stderr
