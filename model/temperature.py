# ----------------------------------------------------------------------------
# temperature.py  working temperature from the tt temperature sweep
# ----------------------------------------------------------------------------
# python3 -m model.temperature RUNS TEMPERATURES PNG DATASHEET
# RUNS is the spec folder that `signoff sim ... --at temp=TEMPERATURES` leaves.
# The part of DATASHEET between the two MARKS is written anew.

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .measure import MeasureError
from .plots import save

CONFIG = Path("signoff/lowpass.toml")
BENCHES = ("ac", "thd60", "thd15")
CORNER = "tt"

# Figures in table order, with the words that the datasheet gives them
FIGURES = {
    "ac.gain_1hz_300_db":  ("Gain at 1 Hz, 300 Hz range", "dB"),
    "ac.gain_60hz_300_db": ("Gain at 60 Hz, 300 Hz range", "dB"),
    "ac.peak_300_db":      ("Greatest gain, 300 Hz range", "dB"),
    "ac.f3db_300_hz":      ("-3 dB frequency, 300 Hz range", "Hz"),
    "ac.gain_1hz_75_db":   ("Gain at 1 Hz, 75 Hz range", "dB"),
    "ac.gain_15hz_75_db":  ("Gain at 15 Hz, 75 Hz range", "dB"),
    "ac.peak_75_db":       ("Greatest gain, 75 Hz range", "dB"),
    "ac.f3db_75_hz":       ("-3 dB frequency, 75 Hz range", "Hz"),
    "ac.f3db_ratio":       ("Ratio of the -3 dB frequencies", ""),
    "ac.peaking_db":       ("Peaking above the 1 Hz gain", "dB"),
    "thd60.amplitude_mv":  ("Output peak, 200 mV at 60 Hz", "mV"),
    "thd60.thd_pct":       ("THD, 200 mV peak at 60 Hz", "%"),
    "thd15.amplitude_mv":  ("Output peak, 200 mV at 15 Hz", "mV"),
    "thd15.thd_pct":       ("THD, 200 mV peak at 15 Hz", "%"),
}

MARKS = (".. begin of the part written by model/temperature.py (make temperature)",
         ".. end of the part written by model/temperature.py")

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


# ----------------------------------------------------------------------------
# Rows and results
# ----------------------------------------------------------------------------

class Row:
    def __init__(self, entry):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit", "")

    def margin(self, value):
        """Distance inside the limits, negative where the row is missed."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def limit(self):
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            text = f"at least {self.low:g}"
        else:
            text = f"at most {self.high:g}"
        return text + ("" if self.unit in ("", "%") else " ") + self.unit


def rows(config=CONFIG):
    """The rows that the swept benches hold, from the configuration and the
    limits file that it includes."""
    entries = []
    path = Path(config)
    while path:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        entries += table.get("spec", [])
        path = Path(table["include"]) if "include" in table else None
    selected = [Row(entry) for entry in entries if entry["figure"].split(".")[0] in BENCHES
                and not entry.get("stretch") and CORNER in entry.get("corners", [CORNER])]
    if not selected:
        raise MeasureError(f"{config}: no row holds a figure of {', '.join(BENCHES)}")
    return selected


def printed(log):
    """Every figure that a run printed as name = number."""
    if not log.is_file():
        raise MeasureError(f"{log}: no such run log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def results(runs, temperatures, row_list):
    """Every figure of FIGURES at every temperature, as {figure: array}. The
    rows' figures are taken from values.csv and must agree with the logs."""
    runs = Path(runs)
    values = {figure: np.full(len(temperatures), np.nan) for figure in FIGURES}
    for index, temperature in enumerate(temperatures):
        for bench in BENCHES:
            log = runs / bench / f"{CORNER}_temp_{temperature:.1f}" / "run.log"
            figures = printed(log)
            for figure in FIGURES:
                if figure.startswith(bench + "."):
                    name = figure.split(".", 1)[1]
                    if name not in figures:
                        raise MeasureError(f"{log}: {name} was not printed")
                    values[figure][index] = figures[name]

    table = runs / "values.csv"
    if not table.is_file():
        raise MeasureError(f"{table}: no such file")
    judged = {}
    with open(table, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                judged[line["row"], line["where"]] = float(line["value"])
            except (KeyError, ValueError):
                raise MeasureError(f"{table}: unreadable line {line}") from None
    for row in row_list:
        if row.figure not in values:
            raise MeasureError(f"row {row.name} holds {row.figure}, which the table leaves out")
        for index, temperature in enumerate(temperatures):
            where = f"{CORNER} temp={temperature:.1f}"
            if (row.name, where) not in judged:
                raise MeasureError(f"{table}: no value of {row.name} at {where}")
            logged = values[row.figure][index]
            if not np.isclose(judged[row.name, where], logged, rtol=1e-4, atol=1e-9):
                raise MeasureError(f"{row.name} at {where}: {judged[row.name, where]:g} in "
                                   f"values.csv against {logged:g} in the log")
    return values


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(temperatures, margins):
    """Temperatures where a margin changes sign, linear between steps, each
    with True where the row is met above it."""
    found = []
    for index in range(1, len(temperatures)):
        before, after = margins[index - 1], margins[index]
        if (before >= 0) != (after >= 0):
            share = before / (before - after)
            temperature = temperatures[index - 1] + share * (temperatures[index] - temperatures[index - 1])
            found.append((float(temperature), after >= 0))
    return found


def working_temperature(temperatures, margin_table):
    """Highest step up to which every row holds at every step from the
    coldest, or None where one is missed at the coldest."""
    held = np.all(np.asarray(margin_table) >= 0, axis=0)
    highest = None
    for temperature, holds in zip(temperatures, held):
        if not holds:
            break
        highest = temperature
    return highest


def describe(temperatures, margins):
    margins = np.asarray(margins)
    if np.all(margins < 0):
        return "none"
    if np.all(margins >= 0):
        return "not crossed"
    return ", ".join(f"{'met' if met else 'missed'} above {temperature:.1f} C"
                     for temperature, met in crossings(temperatures, margins))


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def text_table(temperatures, values, row_list):
    by_figure = {row.figure: row for row in row_list}
    header = ["Figure", "Row", "Limit"] + [f"{temperature:g} C" for temperature in temperatures]
    lines = [header]
    for figure in FIGURES:
        row = by_figure.get(figure)
        cells = [figure, row.name if row else "", row.limit() if row else ""]
        for value in values[figure]:
            mark = "*" if row and row.margin(value) < 0 else ""
            cells.append(number(value) + mark)
        lines.append(cells)
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines)


def plot(path, temperatures, values, highest):
    figure, (gain_axes, thd_axes) = plt.subplots(1, 2, figsize=(7, 3.2))
    gain_axes.plot(temperatures, values["ac.gain_60hz_300_db"], "o-", color="tab:blue",
                   label="60 Hz, 300 Hz range")
    gain_axes.plot(temperatures, values["ac.gain_15hz_75_db"], "s-", color="tab:orange",
                   label="15 Hz, 75 Hz range")
    gain_axes.axhline(-1, color="grey", linewidth=0.8, label="-1 dB limit")
    gain_axes.set(xlabel="Temperature (C)", ylabel="Gain (dB)")
    thd_axes.plot(temperatures, values["thd60.thd_pct"], "o-", color="tab:blue",
                  label="60 Hz, 300 Hz range")
    thd_axes.plot(temperatures, values["thd15.thd_pct"], "s-", color="tab:orange",
                  label="15 Hz, 75 Hz range")
    thd_axes.axhline(1, color="grey", linewidth=0.8, label="1% limit")
    thd_axes.set(xlabel="Temperature (C)", ylabel="THD, 200 mV peak (%)")
    for axes in (gain_axes, thd_axes):
        if highest is not None:
            axes.axvline(highest, color="tab:green", linestyle="--", linewidth=0.8,
                         label="working temperature")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    save(figure, path)


def git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    if result.returncode:
        raise MeasureError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def commits():
    """The commit that the run was made at and the last one that changed the
    circuits or the layout, flagged where the tree differs from them."""
    run = git("rev-parse", "--short", "HEAD")
    design = git("log", "-1", "--format=%h", "--", "circuits", "layout")
    changed = git("status", "--porcelain", "--", "circuits", "layout", "benches", "signoff")
    return run, design, bool(changed)


def verdict(temperatures, row_list, margin_table, highest):
    """Sentences on the working temperature and the row that sets it."""
    coldest = f"{temperatures[0]:g} C"
    if highest is None:
        missed = [f"``{row.name}``" for row, margins in zip(row_list, margin_table) if margins[0] < 0]
        return [f"No step holds every row, because {', '.join(missed)} "
                f"{'is' if len(missed) == 1 else 'are'} missed at {coldest} already."]
    if highest == temperatures[-1]:
        return [f"Every row holds at every step from {coldest} to {highest:g} C."]
    first = []
    for row, margins in zip(row_list, margin_table):
        first += [(crossing, row.name) for crossing, met in crossings(temperatures, margins) if not met][:1]
    crossing, name = min(first)
    return [f"The working temperature is {highest:g} C, the highest step up to which every row",
            f"holds at every step from {coldest}. The first row missed is ``{name}``, above",
            f"{crossing:.1f} C."]


def section(temperatures, values, row_list, summary, sentences):
    run, design, changed = commits()
    by_figure = {row.figure: row for row in row_list}
    lines = [
        f"The figures below come from ``make temperature`` at commit {run}, whose",
        f"circuits and layout were last changed at commit {design}.",
    ]
    if changed:
        lines += ["The circuits, layout, benches or sign-off configuration held changes",
                  "that were not committed when the run was made."]
    lines += sentences + [
        "",
        "The figures of the three benches at each temperature are given below.",
        "A figure that misses its row's limit is marked with an asterisk.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Limit",
    ]
    lines += [f"     - {temperature:g} C" for temperature in temperatures]
    for figure, (words, unit) in FIGURES.items():
        row = by_figure.get(figure)
        lines.append(f"   * - {words}" + (f" ({unit})" if unit else ""))
        lines.append(f"     - {row.limit() if row else ''}".rstrip())
        for value in values[figure]:
            mark = r"\*" if row and row.margin(value) < 0 else ""
            lines.append(f"     - {number(value)}{mark}")
    lines += [
        "",
        "The temperature at which each row crosses its limit is given below,",
        "interpolated linearly between the steps.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Crossing",
    ]
    for row in row_list:
        lines += [f"   * - ``{row.name}``", f"     - {row.limit()}", f"     - {summary[row.name]}"]
    return lines


def update(path, lines):
    """Replace the datasheet's text between the two MARKS."""
    path = Path(path)
    text = path.read_text().split("\n")
    try:
        begin, end = text.index(MARKS[0]), text.index(MARKS[1])
    except ValueError:
        raise MeasureError(f"{path}: the marks of the written part are missing") from None
    if end < begin:
        raise MeasureError(f"{path}: the marks of the written part are out of order")
    path.write_text("\n".join(text[:begin + 1] + [""] + lines + [""] + text[end:]))
    print(f"wrote {path}")


def main(arguments):
    if len(arguments) != 4:
        sys.exit("usage: python3 -m model.temperature RUNS TEMPERATURES PNG DATASHEET")
    runs, temperature_list, png, datasheet = arguments
    try:
        temperatures = np.array(sorted(float(value) for value in temperature_list.split(",")))
    except ValueError:
        raise MeasureError(f"not a list of temperatures: {temperature_list}") from None

    row_list = rows()
    values = results(runs, temperatures, row_list)
    margin_table = [np.array([row.margin(value) for value in values[row.figure]]) for row in row_list]
    summary = {row.name: describe(temperatures, margins) for row, margins in zip(row_list, margin_table)}
    highest = working_temperature(temperatures, margin_table)

    print(text_table(temperatures, values, row_list))
    print()
    for row in row_list:
        print(f"{row.name:<14}{row.limit():<18}{summary[row.name]}")
    print()
    sentences = verdict(temperatures, row_list, margin_table, highest)
    print(" ".join(sentences).replace("``", ""))

    plot(png, temperatures, values, highest)
    update(datasheet, section(temperatures, values, row_list, summary, sentences))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"temperature: {error}")
