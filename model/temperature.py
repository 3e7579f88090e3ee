# ----------------------------------------------------------------------------
# temperature.py  working temperature from the tt temperature sweep
# ----------------------------------------------------------------------------
# python3 -m model.temperature RUNS LOG TEMPERATURES PNG DATASHEET
# RUNS is the spec folder that `signoff sim ... --at temp=TEMPERATURES` leaves,
# and LOG holds what that call printed. The part of DATASHEET between the two
# MARKS is written anew.

import csv
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .measure import MeasureError, printed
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

# Earlier runs of this section with their designs, and the aim in C
EARLIER = (
    ("f4a9a08", "Before attempt 4", 10, "thd_15hz", 17.6),
    ("2e09eef", "Attempt 4", 20, "thd_15hz", 20.8),
    ("eb1264d", 'Attempt 5, each vcm half modelled as one device ("Failures", section 26)',
     27, "thd_15hz", 27.2),
)
AIM = 45

FIGURE_TITLE = "Figure 5. Gain and THD against temperature at tt process and 0.60 V"

CELL_WORDS = {"ota": "the OTA", "bias": "the bias block"}
CELL_LABELS = {"ota": "OTA", "bias": "bias"}

MARKS = (".. begin of the part written by model/temperature.py (make temperature)",
         ".. end of the part written by model/temperature.py")

EXTRACTED_CELL = re.compile(r"^\* (\w+), extracted by (\w+)")
SUBCIRCUIT = re.compile(r"^\.subckt (\w+)", re.IGNORECASE)
SIGNOFF_RUN = re.compile(r"^(\w+) (\w+) temp=([-+]?\d+(?:\.\d*)?): (.*)$")
ASSIGNMENT = re.compile(r"^\w+=")
REASON_TAIL = re.compile(r"\s*\([^)]*\)|;\s*see .*$")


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
        self.corners = entry.get("corners")
        self.samples = entry.get("samples")
        self.statistic = entry.get("statistic")
        self.stretch = bool(entry.get("stretch"))

    def margin(self, value):
        """Distance inside the limits, negative where the row is missed, NaN
        where the run gave no result."""
        if np.isnan(value):
            return np.nan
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


def configuration(config=CONFIG):
    """Every array of tables of the configuration and the limits files that
    it includes, as {name: entries}, and its own plain tables."""
    merged = {}
    path = Path(config)
    while path:
        if not path.is_file():
            raise MeasureError(f"{path}: no such configuration")
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        for key, value in table.items():
            if isinstance(value, list) and all(isinstance(entry, dict) for entry in value):
                merged.setdefault(key, []).extend(value)
            elif path == Path(config):
                merged.setdefault(key, value)
        path = Path(table["include"]) if "include" in table else None
    return merged


def rows(config=CONFIG, benches=BENCHES, corner=CORNER, stretch=False):
    """The rows that the benches hold at the corner, from the configuration
    and the limits file that it includes. None takes every bench or corner."""
    selected = [Row(entry) for entry in configuration(config).get("spec", [])
                if (benches is None or entry["figure"].split(".")[0] in benches)
                and (stretch or not entry.get("stretch"))
                and (corner is None or corner in entry.get("corners", [corner]))]
    if not selected:
        raise MeasureError(f"{config}: no row holds a figure of {', '.join(benches or ['any bench'])}")
    return selected


def failures(log):
    """The runs that signoff reported without figures, as {(bench,
    temperature): reason}."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no such signoff log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = SIGNOFF_RUN.match(line)
        if match and match[2] == CORNER and not ASSIGNMENT.match(match[4]):
            found[match[1], float(match[3])] = REASON_TAIL.sub("", match[4]).strip()
    return found


def read_table(path):
    """values.csv as {(row, where): value}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    table = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                table[line["row"], line["where"]] = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}: unreadable line {line}") from None
    return table


def results(runs, temperatures, row_list, failed=None):
    """Every figure of FIGURES at every temperature, as {figure: array}, NaN
    for a run in failed. The rows' figures are taken from values.csv and must
    agree with the logs."""
    runs = Path(runs)
    failed = failed or {}
    values = {figure: np.full(len(temperatures), np.nan) for figure in FIGURES}
    for index, temperature in enumerate(temperatures):
        for bench in BENCHES:
            log = runs / bench / f"{CORNER}_temp_{temperature:.1f}" / "run.log"
            names = [figure.split(".", 1)[1] for figure in FIGURES if figure.startswith(bench + ".")]

            # A run that signoff reported as failed must have printed nothing.
            if (bench, float(temperature)) in failed:
                figures = printed(log) if log.is_file() else {}
                if any(name in figures for name in names):
                    raise MeasureError(f"{log}: figures printed by a run that signoff reported "
                                       "without a result")
                continue

            figures = printed(log)
            for name in names:
                if name not in figures:
                    raise MeasureError(f"{log}: {name} was not printed")
                values[f"{bench}.{name}"][index] = figures[name]

    table = runs / "values.csv"
    judged = read_table(table)
    for row in row_list:
        if row.figure not in values:
            raise MeasureError(f"row {row.name} holds {row.figure}, which the table leaves out")

        # signoff leaves a row out of values.csv where one of its runs gave no
        # result, so such a row is taken from the logs alone.
        unmeasured = np.isnan(values[row.figure]).any()
        if unmeasured and not any(name == row.name for name, _ in judged):
            continue

        for index, temperature in enumerate(temperatures):
            where = f"{CORNER} temp={temperature:.1f}"
            logged = values[row.figure][index]
            if np.isnan(logged):
                if (row.name, where) in judged:
                    raise MeasureError(f"{table}: a value of {row.name} at {where}, where the run "
                                       "gave no result")
                continue
            if (row.name, where) not in judged:
                raise MeasureError(f"{table}: no value of {row.name} at {where}")
            if not np.isclose(judged[row.name, where], logged, rtol=1e-4, atol=1e-9):
                raise MeasureError(f"{row.name} at {where}: {judged[row.name, where]:g} in "
                                   f"values.csv against {logged:g} in the log")
    return values


def netlists(runs, temperatures, failed=None):
    """The cells that every run simulated, as {cell: extracting tool or None
    for the schematic}. Every run must have simulated the same ones."""
    found = None
    for temperature in temperatures:
        for bench in BENCHES:
            path = Path(runs) / bench / f"{CORNER}_temp_{temperature:.1f}" / "cells.spice"
            if not path.is_file() and (bench, float(temperature)) in (failed or {}):
                continue
            cells = netlist_cells(path)
            if found is not None and cells != found:
                raise MeasureError(f"{path}: other netlists than the runs before it")
            found = cells
    return found


def netlist_cells(path):
    """The cells of one run's cells file, as {cell: extracting tool or None
    for the schematic}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    cells, tool = {}, None
    for line in path.read_text(errors="replace").splitlines():
        match = EXTRACTED_CELL.match(line)
        if match:
            tool = match[1], match[2]
        match = SUBCIRCUIT.match(line)
        if match:
            cells[match[1]] = tool[1] if tool and tool[0] == match[1] else None
            tool = None
    if not cells:
        raise MeasureError(f"{path}: no cell")
    return cells


def parasitics(config=CONFIG):
    """The parasitics that the configuration extracts, by cell. A library's
    own value holds for each of its cells that no cell table sets."""
    with open(config, "rb") as stream:
        table = tomllib.load(stream)
    library = table.get("library", {})
    found = {cell: library.get("parasitics", "") for cell in library.get("cells", [])}
    found.update({cell["name"]: cell.get("parasitics", found.get(cell["name"], ""))
                  for cell in table.get("cell", [])})
    return found


def netlist_words(cells, extracted_parasitics, top="the top level"):
    """The netlists in words, as the datasheet gives them. top is None for a
    run whose deck holds the cell alone."""
    kinds = {"c": "capacitance only", "rc": "resistance and capacitance"}
    extracted, schematic = [], []
    for cell, tool in cells.items():
        name = CELL_WORDS.get(cell, cell)
        if tool:
            kind = kinds.get(extracted_parasitics.get(cell, ""))
            extracted.append(f"{name} extracted by {tool}" + (f" ({kind})" if kind else ""))
        else:
            schematic.append(name)
    if top:
        schematic.append(top)
    text = " and ".join(extracted) if extracted else "every cell as schematic"
    if extracted and schematic:
        text += ", and " + " and ".join(schematic) + " as schematic"
    return text


def netlist_label(cells):
    return ", ".join(f"{CELL_LABELS.get(cell, cell)} {'extracted' if tool else 'schematic'}"
                     for cell, tool in cells.items())


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(temperatures, margins):
    """Temperatures where a margin changes sign, linear between the steps
    with a result, each with True where the row is met above it."""
    temperatures, margins = np.asarray(temperatures, float), np.asarray(margins, float)
    known = ~np.isnan(margins)
    temperatures, margins = temperatures[known], margins[known]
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
    coldest, or None where one is missed or gave no result at the coldest."""
    held = np.all(np.asarray(margin_table, float) >= 0, axis=0)
    highest = None
    for temperature, holds in zip(temperatures, held):
        if not holds:
            break
        highest = temperature
    return highest


def first_complete(margin_table):
    """Index of the coldest step at which every row gave a result, or None."""
    complete = ~np.any(np.isnan(np.asarray(margin_table, float)), axis=0)
    return int(np.argmax(complete)) if complete.any() else None


def degrees(temperatures):
    words = [f"{temperature:g}" for temperature in temperatures]
    text = words[-1] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
    return text + " C"


def describe(temperatures, margins):
    margins = np.asarray(margins, float)
    known = margins[~np.isnan(margins)]
    missing = [temperature for temperature, margin in zip(temperatures, margins) if np.isnan(margin)]
    if not known.size:
        return "no result"
    if np.all(known < 0):
        text = "none"
    elif np.all(known >= 0):
        text = "not crossed"
    else:
        text = ", ".join(f"{'met' if met else 'missed'} above {temperature:.1f} C"
                         for temperature, met in crossings(temperatures, margins))
    if missing:
        text += f", no result at {degrees(missing)}"
    return text


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def number(value):
    return "no result" if np.isnan(value) else f"{value:.4g}"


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


def plot(path, temperatures, values, line, label, title):
    figure, (gain_axes, thd_axes) = plt.subplots(1, 2, figsize=(7, 3.4))
    figure.suptitle(title, fontsize=8)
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
        if line is not None:
            axes.axvline(line, color="tab:green", linestyle="--", linewidth=0.8, label=label)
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
    circuits, layout, benches or sign-off configurations, flagged where the
    tree differs from them."""
    paths = ("circuits", "layout", "benches", "signoff/*.toml")
    run = git("rev-parse", "--short", "HEAD")
    design = git("log", "-1", "--format=%h", "--", *paths)
    changed = git("status", "--porcelain", "--", *paths)
    return run, design, bool(changed)


def without_result(temperatures, row_list, margin_table, failed):
    """Sentences on the runs that gave no result."""
    sentences = []
    for bench in BENCHES:
        for index, temperature in enumerate(temperatures):
            names = [f"``{row.name}``" for row, margins in zip(row_list, margin_table)
                     if row.figure.startswith(bench + ".") and np.isnan(margins[index])]
            if not names:
                continue
            reason = failed.get((bench, float(temperature)))
            sentences.append(f"The ``{bench}`` run at {temperature:g} C gave no result"
                             + (f" ({reason})" if reason else "") + ", so "
                             + " and ".join(names) + " " + ("is" if len(names) == 1 else "are")
                             + " not known there.")
    return sentences


def edge(temperatures, margin_table, highest):
    """The step that bounds the rows held, and the step it is held from. This
    is the working temperature where there is one, and otherwise the highest
    step held from the coldest step at which every row gave a result."""
    if highest is not None:
        return highest, temperatures[0]
    start = first_complete(margin_table)
    if start is None or start == 0:
        return None, None
    table = np.asarray(margin_table, float)[:, start:]
    return working_temperature(temperatures[start:], table), temperatures[start]


def verdict(temperatures, row_list, margin_table, highest, values=None, failed=None):
    """Sentences on the working temperature and the row that sets it."""
    temperatures = list(temperatures)
    margin_table = np.asarray(margin_table, float)
    coldest = f"{temperatures[0]:g} C"
    sentences = without_result(temperatures, row_list, margin_table, failed or {})
    missed = [f"``{row.name}``" for row, margins in zip(row_list, margin_table) if margins[0] < 0]
    if highest is None and missed:
        return sentences + [f"No step holds every row, because {', '.join(missed)} "
                            f"{'is' if len(missed) == 1 else 'are'} missed at {coldest} already."]

    bound, start = edge(temperatures, margin_table, highest)
    if highest is None:
        sentences.append("No working temperature can be given, because it needs every row held at "
                         f"every step from {coldest}.")
        if bound is None:
            return sentences
        sentences.append(f"From {start:g} C, every row holds at every step up to {bound:g} C.")
    if bound == temperatures[-1]:
        if highest is not None:
            sentences.append(f"Every row holds at every step from {coldest} to {bound:g} C.")
        return sentences

    first = []
    for row, margins in zip(row_list, margin_table):
        first += [(crossing, row) for crossing, met in crossings(temperatures, margins)
                  if not met and crossing > start][:1]
    if highest is not None:
        sentences.append(f"The working temperature is {highest:g} C, the highest step up to which "
                         f"every row holds at every step from {coldest}.")
    if not first:
        return sentences
    crossing, row = min(first, key=lambda entry: entry[0])
    sentences.append(f"The first row missed is ``{row.name}``, above {crossing:.1f} C.")
    if values is not None:
        value = values[row.figure][temperatures.index(bound)]
        unit = "" if row.unit in ("", "%") else " "
        sentences.append(f"At {bound:g} C it is {number(value)}{unit}{row.unit}, against a limit of "
                         f"{row.limit()}.")
    return sentences


def history(run, highest):
    """Table lines of the earlier runs of this section, and the sentence on
    the aim."""
    earlier = [entry for entry in EARLIER if entry[0] != run]
    lines = []
    if earlier:
        lines += paragraph(['The earlier runs of the same command are given below, with the '
                            'design of "Attempts: distortion at 15 Hz" that each ran.'])
        lines += [
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Commit",
            "     - Design",
            "     - Working temperature",
            "     - First row missed",
        ]
        for commit, design, temperature, row, crossing in earlier:
            lines += [f"   * - {commit}", f"     - {design}", f"     - {temperature:g} C",
                      f"     - ``{row}``, above {crossing:.1f} C"]
        lines.append("")
    reached = highest is not None and highest >= AIM
    return lines + [f"The aim of {AIM:g} C is {'reached' if reached else 'not reached'}."]


def paragraph(sentences, width=76, indent=""):
    return textwrap.wrap(" ".join(sentences), width, initial_indent=indent, subsequent_indent=indent,
                         break_long_words=False, break_on_hyphens=False)


def bench_words():
    return ", ".join(f"``{bench}``" for bench in BENCHES[:-1]) + f" and ``{BENCHES[-1]}``"


def section(temperatures, values, row_list, summary, sentences, highest, bound, netlist, state,
            png):
    """The text between the MARKS. bound is the dashed line's step and the
    step that its rows are held from, as edge() gives them, and state is what
    commits() gives."""
    run, design, changed = state
    by_figure = {row.figure: row for row in row_list}
    opening = [f"The figures below come from ``make temperature`` at commit {run}, whose circuits, "
               f"layout, benches and sign-off configurations were last changed at commit {design}.",
               f"It ran the {bench_words()} benches at the {CORNER} corner with {netlist[0]}."]
    if changed:
        opening.append("The circuits, layout, benches or sign-off configurations held changes "
                       "that were not committed when the run was made.")
    lines = paragraph(opening + sentences) + [""] + history(run, highest)
    lines += [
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
    missing = any(np.isnan(values[row.figure]).any() for row in row_list)
    lines += [
        "",
        "The temperature at which each row crosses its limit is given below,",
        "interpolated linearly between the steps"
        + (" with a result." if missing else "."),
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

    # Figure and its caption
    line, start = bound
    figure_words = ["The gain at 60 Hz in the 300 Hz range and at 15 Hz in the 75 Hz range, and the "
                    "THD of the two tones, are shown against temperature in Figure 5."]
    if highest is not None:
        figure_words.append("The dashed line marks the working temperature.")
    elif line is not None:
        figure_words.append(f"The dashed line marks {line:g} C, the highest step held from "
                            f"{start:g} C.")
    if missing:
        figure_words.append("A step without a result is left out of its curve.")
    figure_words.append("The 60 Hz gain of the ``ac`` bench is the small-signal counterpart of the "
                        "``function`` bench's passband gain and is drawn against the same -1 dB "
                        "limit, but it holds no row and is not counted in the working temperature.")
    caption = [FIGURE_TITLE, f"({bench_words()} benches, {CORNER} corner, {netlist[1]}, "
               f"``make temperature`` at commit {run}"
               + (f", design of commit {design})." if design != run else ").")]
    lines += ["", *paragraph(figure_words), "", f".. figure:: {png}", "",
              *paragraph(caption, indent="   ")]
    return lines


def update(path, lines, marks=MARKS):
    """Replace the datasheet's text between the two marks."""
    path = Path(path)
    text = path.read_text().split("\n")
    try:
        begin, end = text.index(marks[0]), text.index(marks[1])
    except ValueError:
        raise MeasureError(f"{path}: the marks of the written part are missing") from None
    if end < begin:
        raise MeasureError(f"{path}: the marks of the written part are out of order")
    path.write_text("\n".join(text[:begin + 1] + [""] + lines + [""] + text[end:]))
    print(f"wrote {path}")


def main(arguments):
    if len(arguments) != 5:
        sys.exit("usage: python3 -m model.temperature RUNS LOG TEMPERATURES PNG DATASHEET")
    runs, log, temperature_list, png, datasheet = arguments
    try:
        temperatures = np.array(sorted(float(value) for value in temperature_list.split(",")))
    except ValueError:
        raise MeasureError(f"not a list of temperatures: {temperature_list}") from None

    row_list = rows()
    failed = failures(log)
    values = results(runs, temperatures, row_list, failed)
    cells = netlists(runs, temperatures, failed)
    margin_table = [np.array([row.margin(value) for value in values[row.figure]]) for row in row_list]
    summary = {row.name: describe(temperatures, margins) for row, margins in zip(row_list, margin_table)}
    highest = working_temperature(temperatures, margin_table)
    line, start = edge(temperatures, margin_table, highest)

    print(text_table(temperatures, values, row_list))
    print()
    for row in row_list:
        print(f"{row.name:<14}{row.limit():<18}{summary[row.name]}")
    print()
    sentences = verdict(temperatures, row_list, margin_table, highest, values, failed)
    print(" ".join(sentences).replace("``", ""))

    state = commits()
    run, design, _ = state
    title = (f"{', '.join(BENCHES)} at {CORNER}, {netlist_label(cells)}, commit {run}"
             + (f", design {design}" if design != run else "") + " (make temperature)")
    label = ("working temperature" if highest is not None
             else f"highest step held from {start:g} C" if start is not None else None)
    plot(png, temperatures, values, line, label, title)
    figure_path = os.path.relpath(png, Path(datasheet).parent)
    netlist = netlist_words(cells, parasitics()), netlist_label(cells)
    update(datasheet, section(temperatures, values, row_list, summary, sentences, highest,
                              (line, start), netlist, state, figure_path))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"temperature: {error}")
