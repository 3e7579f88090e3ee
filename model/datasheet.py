# ----------------------------------------------------------------------------
# datasheet.py  datasheet and README figures from one sign-off run
# ----------------------------------------------------------------------------

import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, printed
from .temperature import (configuration, netlist_cells, netlist_label, netlist_words, paragraph,
                          parasitics, read_table, rows, update)

CONFIG = Path("signoff/lowpass.toml")
OTA_CONFIG = Path("signoff/ota.toml")
TYPICAL = "tt"
SOURCES = "circuits, layout, benches, model, signoff, crossings and review"
PLOTS = ("response.png", "noise.png", "thd_amplitude.png")
NOT_MEASURED = "not measured"


class Line:
    """One line of the results table: a figure that a bench prints, the rows
    that judge it, and its words. corners is "all" where the figure is given
    at every corner, and "rows" where only at the rows' own corners. A line
    with_row is left out where the configuration does not hold that row."""

    def __init__(self, words, figure, row_names, unit, digits, kind="transistors", corners="all",
                 with_row=None):
        self.words = words
        self.figure = figure
        self.bench, self.name = figure.split(".", 1)
        self.row_names = row_names
        self.unit = unit
        self.digits = digits
        self.kind = kind
        self.corners = corners
        self.with_row = with_row


# ----------------------------------------------------------------------------
# Figures of the model bench
# ----------------------------------------------------------------------------
# The names that the model bench prints and the rows that judge them are set
# here and nowhere else. The noise_error row comes with the bench version
# that prints the model's own noise, so a configuration without it leaves
# both noise lines out.

MODEL_PEAK = "model.a1_mv"
MODEL_NOISE = "model.noise_uv"
DR_ROW = "dr"
MODEL_ROW = "model_thd"

MODEL_LINES = (
    Line("Output peak at 1% THD, 60 Hz", MODEL_PEAK, [], "mV", ".1f", "model"),
    Line("Output noise, 1 Hz to 1 kHz, 300 Hz range", MODEL_NOISE, [], "uV rms", ".1f",
         "transistors (.noise)"),
    Line("Output noise of the model, 1 Hz to 1 kHz, 300 Hz range", "model.noise_model_uv", [],
         "uV rms", ".1f", "model", with_row="noise_error"),
    Line("Model output noise against .noise", "model.noise_error_pct", ["noise_error"], "%", ".2f",
         "model", with_row="noise_error"),
    Line("Dynamic range, 300 Hz range", "model.dr_db", [DR_ROW, "dr_stretch"], "dB", ".2f", "model"),
    Line("Model -3 dB frequency against transistors, worst range", "model.f3db_error_pct",
         ["model_agreement"], "%", ".2f", "model"),
    Line("Model THD at its 1% THD input, 60 Hz, against transistors", "model.thd_error_pct",
         [MODEL_ROW], "%", ".2f",
         "model", corners="rows"),
)

# The tone behind the THD row: the model's figure, the transistors' figure,
# and the tone in words
MODEL_TONE = ("model.thd_model_pct", "model.thd_pct", "at the model's own 1% THD input, 60 Hz")

LINES = (
    Line("-3 dB frequency, 300 Hz range", "ac.f3db_300_hz", ["f3db_300"], "Hz", ".4g"),
    Line("-3 dB frequency, 75 Hz range", "ac.f3db_75_hz", ["f3db_75"], "Hz", ".4g"),
    Line("Ratio of the -3 dB frequencies", "ac.f3db_ratio", ["f3db_ratio"], "", ".2f"),
    Line("Peaking above the 1 Hz gain", "ac.peaking_db", ["loop_peaking"], "dB", ".3f"),
    Line("Gain at 1 Hz, 300 Hz range", "ac.gain_1hz_300_db", ["gain_1hz_300"], "dB", ".2f"),
    Line("Gain at 1 Hz, 75 Hz range", "ac.gain_1hz_75_db", ["gain_1hz_75"], "dB", ".2f"),
    Line("Gain at 15 Hz, 75 Hz range", "ac.gain_15hz_75_db", ["gain_15hz_75"], "dB", ".2f"),
    Line("THD, 200 mV peak at 60 Hz, 300 Hz range", "thd60.thd_pct", ["thd_60hz"], "%", ".2f"),
    Line("THD, 200 mV peak at 15 Hz, 75 Hz range", "thd15.thd_pct", ["thd_15hz"], "%", ".2f"),
    Line("Output common mode from VCM", "cm.error_mv", ["cm_error"], "mV", ".2f"),
    Line("Output common-mode sigma", "mismatch.cm_mv", ["cm_sigma"], "mV", ".2f", corners="rows"),
    Line("Output offset sigma", "mismatch.offset_mv", ["offset_sigma", "offset_sigma_hot"], "mV",
         ".1f", corners="rows"),
    Line("Supply power, 300 Hz range", "power.power_nw", ["power"], "nW", ".1f"),
    Line("Passband gain at 60 Hz, 300 Hz range", "function.gain_db", ["function"], "dB", ".2f"),
    Line("Rejection at 3 kHz against 60 Hz", "function.rejection_db", ["function_typ"], "dB",
         ".1f"),
    Line("Common-mode loop phase margin", "cmloop.pm_deg", ["cm_stability"], "deg", ".1f"),
    Line("Start-up to settled outputs", "startup.time_ms", ["startup"], "ms", ".2f"),
    Line("Pseudo-resistor corner", "pseudo.corner_hz", ["pseudo_corner"], "Hz", ".3g"),
    Line("Output common mode of the OTA alone", "ota_cm.error_mv", ["ota_cm"], "mV", ".2f"),
    Line("Held error on the sampling capacitor", "sampler.error_mv", ["sampler_error"], "mV",
         ".3f"),
    *MODEL_LINES,
)

# Rows of section 6, with the best figure of their attempts' records
DEPARTURES = (
    ("Gain at 60 Hz, every corner", ("function",), "-6.51 dB"),
    ("Ratio of the -3 dB frequencies", ("f3db_ratio",), "2.90"),
    ("THD at 60 Hz", ("thd_60hz",), "1.71%"),
    ("Gain at 1 Hz, 300 Hz range", ("gain_1hz_300",), "-5.78 dB"),
    ("Gain at 1 Hz and 15 Hz, 75 Hz range", ("gain_1hz_75", "gain_15hz_75"),
     "-17.45 and -18.72 dB"),
    ("Pseudo-resistor corner", ("pseudo_corner",), "0.33 Hz"),
    ("Common-mode loop phase margin", ("cm_stability",), "no crossing in any attempt"),
)
LOSSY_ROW = "function"

SHEET_MARKS = {
    "characteristics": (".. begin of section 3, written by model/datasheet.py (make datasheet)",
                        ".. end of section 3, written by model/datasheet.py"),
    "model": (".. begin of the model's part of section 4, written by model/datasheet.py (make datasheet)",
              ".. end of the model's part of section 4, written by model/datasheet.py"),
    "departures": (".. begin of section 6, written by model/datasheet.py (make datasheet)",
                   ".. end of section 6, written by model/datasheet.py"),
}
README_MARKS = ("<!-- begin of the results, written by model/datasheet.py (make datasheet) -->",
                "<!-- end of the results, written by model/datasheet.py -->")

NO_CROSSING = re.compile(r"^xota(\d+) in the (\d+) Hz range: no unity crossing", re.MULTILINE)
MARGIN = re.compile(r"^pm_(\d+)_ota\d+_deg$")
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")
SIMULATOR = re.compile(r"^ngspice-(\d+(?:\.\d+)*)$")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def state(path):
    """The commit, the last commit that changed the sources and the
    simulator, from the file that make datasheet writes before its runs.
    Every other line is a source change that was not committed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such commit file")
    found, changes = {}, []
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" ")
        if key in ("commit", "design", "simulator") and key not in found:
            found[key] = value.strip()
        elif line.strip():
            changes.append(line.strip())
    if changes:
        raise MeasureError(f"{path}: the {SOURCES} held changes that were not committed when the "
                           f"runs were made ({', '.join(changes)})")
    for key in ("commit", "design"):
        if not COMMIT.match(found.get(key, "")):
            raise MeasureError(f"{path}: no {key} line with a commit")
    simulator = SIMULATOR.match(found.get("simulator", ""))
    if not simulator:
        raise MeasureError(f"{path}: no simulator line naming an ngspice version")
    return found["commit"], found["design"], simulator[1]


class Run:
    """One output folder of signoff run or signoff sim."""

    def __init__(self, folder, newer_than, report=True):
        self.folder = Path(folder)
        if not (self.folder / "spec").is_dir():
            raise MeasureError(f"{self.folder}: no such run folder (no spec/)")
        self.table = read_table(self.folder / "spec" / "values.csv")
        self.report = None
        if report:
            path = self.folder / "report.json"
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
            try:
                self.report = json.loads(path.read_text())
                self.verdict = self.report["verdict"]
                self.checks = self.report["checks"]
                self.not_run = self.report.get("not_run", [])
            except (ValueError, KeyError, TypeError):
                raise MeasureError(f"{path}: unreadable report") from None
            if "spec" not in self.checks or self.checks["spec"].get("status") == "error":
                raise MeasureError(f"{path}: the spec check did not run")

        # A folder written before the commit file is not of this run.
        for path in [self.folder / "spec" / "values.csv"] + ([path] if report else []):
            if path.stat().st_mtime < newer_than:
                raise MeasureError(f"{path}: older than the commit file, so not of this run")
        self.logs = {}

    def holds(self, bench, corner):
        return (self.folder / "spec" / bench / corner).is_dir()

    def log(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        for name in ("run.log", "command.log"):
            if (folder / name).is_file():
                return folder / name
        raise MeasureError(f"{folder}: no run log")

    def figures(self, bench, corner):
        if (bench, corner) not in self.logs:
            self.logs[bench, corner] = printed(self.log(bench, corner))
        return self.logs[bench, corner]

    def text(self, bench, corner):
        return self.log(bench, corner).read_text(errors="replace")

    def unmeasured(self, row, corner):
        """Whether signoff reported that the row's run at the corner gave no
        figure, and listed that as pending."""
        items = self.checks["spec"].get("items", []) if self.report else []
        return any(item.get("name") == row and "pending" in item
                   and "gave no value" in item.get("text", "")
                   and re.search(rf"\bat {corner}\b", item.get("text", "")) for item in items)

    def samples(self, bench, corner):
        return sum(1 for folder in (self.folder / "spec" / bench).glob(f"{corner}_sample_*")
                   if folder.is_dir())

    def cells(self):
        """The netlists of every run in the folder, which must agree."""
        found = None
        for path in sorted((self.folder / "spec").glob("*/*/cells.spice")):
            cells = netlist_cells(path)
            if found is not None and cells != found:
                raise MeasureError(f"{path}: other netlists than the runs before it")
            found = cells
        if found is None:
            raise MeasureError(f"{self.folder}: no cells file in any run")
        return found

    def ended(self):
        return f"SIGNOFF {self.verdict}"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

class Result:
    """The figures of one line at each corner, NOT_MEASURED where signoff
    listed the run without a figure as pending."""

    def __init__(self, line, judges, values, notes, runs):
        self.line = line
        self.judges = judges
        self.values = values
        self.notes = notes
        self.runs = runs

    def measured(self):
        return {corner: value for corner, value in self.values.items() if value != NOT_MEASURED}

    def missed(self, corner):
        value = self.values.get(corner)
        if value is None or value == NOT_MEASURED:
            return False
        return any(row.margin(value) < 0 for row in self.judges
                   if not row.stretch and corner in row.held)


def row_corners(row, every):
    if row.corners:
        return list(row.corners)
    return [TYPICAL] if row.samples else list(every)


def limit_words(judges, every):
    """The limit column: each binding limit with the corners that it holds
    at, where fewer than every corner, and any stretch bound."""
    groups = {}
    for row in judges:
        if not row.stretch:
            groups.setdefault(row.limit(), []).extend(row.held)
    parts = [text + ("" if set(corners) >= set(every) else " at " + listed(ordered(corners, every)))
             for text, corners in groups.items()]
    text = " and ".join(parts)
    for row in judges:
        if row.stretch:
            bound = row.low if row.low is not None else row.high
            text += f" ({bound:g} {row.unit} stretch at {listed(row.held)})"
    return text


def ordered(corners, every):
    return [corner for corner in every if corner in set(corners)]


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def unmeasured_note(run, bench, corner):
    """What the run printed in place of a missing figure, in words. The
    cmloop bench names each range whose loop gain does not cross one."""
    if bench != "cmloop":
        return NOT_MEASURED, None
    text, figures = run.text(bench, corner), run.figures(bench, corner)
    uncrossed = sorted({int(match[2]) for match in NO_CROSSING.finditer(text)}, reverse=True)
    if not uncrossed:
        return NOT_MEASURED, None
    margins = {}
    for name, value in figures.items():
        match = MARGIN.match(name)
        if match and int(match[1]) not in uncrossed:
            margins[int(match[1])] = min(value, margins.get(int(match[1]), value))
    ranges = listed(f"{band} Hz" for band in uncrossed)
    ranges += " range" if len(uncrossed) == 1 else " ranges"
    cell = f"no crossing in the {ranges} ({NOT_MEASURED})"
    cell += "".join(f"; {margin:.1f} deg in the {band} Hz range"
                    for band, margin in sorted(margins.items(), reverse=True))
    gains = {}
    for band in uncrossed:
        found = [value for name, value in figures.items()
                 if re.match(rf"^loop_{band}_ota\d+_db$", name)]
        if found:
            gains[band] = max(found)
    return cell, (f"no crossing in the {ranges}", uncrossed, gains)


def gather(line, row_table, every, filter_runs, ota_runs, ota_benches):
    """The figures of one line at its corners, checked against values.csv,
    or None for a line whose with_row the configuration does not hold."""
    if line.with_row and line.with_row not in row_table:
        return None
    judges = []
    for name in line.row_names:
        if name not in row_table:
            raise MeasureError(f"row {name} of the line {line.figure} is not in the configuration")
        row = row_table[name]
        if row.figure != line.figure:
            raise MeasureError(f"row {name} holds {row.figure}, not {line.figure}")
        judges.append(row)
    corners = list(every)
    if line.corners == "rows":
        corners = ordered([corner for row in judges for corner in row.held], every)
    runs = ota_runs if line.bench in ota_benches else filter_runs

    values, notes, sources = {}, {}, {}
    for corner in corners:
        holding = [row for row in judges if corner in row.held and not row.stretch]

        # Sampled rows: signoff's statistic of the samples
        sampled = [row for row in holding if row.samples]
        if sampled:
            row, run = sampled[0], runs[0]
            where = f"{corner}, {row.statistic} of {row.samples} samples"
            if (row.name, where) not in run.table:
                raise MeasureError(f"{run.folder}/spec/values.csv: no value of {row.name} at "
                                   f"{where}")
            count = run.samples(line.bench, corner)
            if count != row.samples:
                raise MeasureError(f"{run.folder}/spec/{line.bench}: {count} samples at {corner}, "
                                   f"where {row.name} needs {row.samples}")
            values[corner] = run.table[row.name, where]
            continue

        run = next((run for run in runs if run.holds(line.bench, corner)), None)
        if run is None:
            raise MeasureError(f"no run of {line.bench} at {corner} in "
                               f"{' or '.join(str(run.folder) for run in runs)}")
        figures = run.figures(line.bench, corner)
        if line.name not in figures:
            if holding and all(run.unmeasured(row.name, corner)
                               and (row.name, corner) not in run.table for row in holding):
                values[corner] = NOT_MEASURED
                notes[corner] = unmeasured_note(run, line.bench, corner)
                continue
            raise MeasureError(f"{run.log(line.bench, corner)}: {line.name} was not printed")
        values[corner] = figures[line.name]
        sources[corner] = run

    # The rows' figures in values.csv must be those of the logs. signoff
    # leaves a row out of values.csv where one of its runs gave no figure.
    for corner, run in sources.items():
        for row in judges:
            key = row.name, corner
            if key not in run.table:
                unmeasured = notes and not any(name == row.name for name, _ in run.table)
                binding = corner in row.held and not row.stretch and run.report is not None
                if binding and not unmeasured:
                    raise MeasureError(f"{run.folder}/spec/values.csv: no value of {row.name} at "
                                       f"{corner}")
                continue
            if abs(run.table[key] - values[corner]) > 1e-4 * abs(values[corner]) + 1e-9:
                raise MeasureError(f"{row.name} at {corner}: {run.table[key]:g} in values.csv "
                                   f"against {values[corner]:g} in {run.log(line.bench, corner)}")
    return Result(line, judges, values, notes, runs)


def tone_figures(run, row_table, every):
    """The model's and the transistors' THD of the model bench's tone at
    each corner of its row."""
    if MODEL_ROW not in row_table:
        return {}
    found = {}
    for corner in ordered(row_table[MODEL_ROW].held, every):
        figures = run.figures("model", corner)
        for figure in MODEL_TONE[:2]:
            name = figure.split(".", 1)[1]
            if name not in figures:
                raise MeasureError(f"{run.log('model', corner)}: {name} was not printed")
        found[corner] = tuple(figures[figure.split(".", 1)[1]] for figure in MODEL_TONE[:2])
    return found


def read_tones(path, newer_than):
    """The transistor tones that model/plots.py ran around the model's 1%
    THD input, as {corner: [point]} in rising input."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    if path.stat().st_mtime < newer_than:
        raise MeasureError(f"{path}: older than the commit file, so not of this run")
    found = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                point = {key: float(line[key]) for key in ("input_mv", "output_mv", "thd_pct")}
                for key in ("model_output_mv", "model_thd_pct"):
                    point[key] = float(line[key]) if line[key] else None
                point["run"] = line["run"]
                found.setdefault(line["corner"], []).append(point)
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}: unreadable line {line}") from None
    if not found:
        raise MeasureError(f"{path}: no tone")
    return {corner: sorted(points, key=lambda point: point["input_mv"])
            for corner, points in found.items()}


def one_percent(points):
    """Output peak at 1% THD of the transistors, by log-log interpolation
    between the two tones around it; None where no two tones bracket it."""
    for low, high in zip(points, points[1:]):
        if low["thd_pct"] < 1 <= high["thd_pct"]:
            share = np.log(1 / low["thd_pct"]) / np.log(high["thd_pct"] / low["thd_pct"])
            return float(np.exp(np.log(low["output_mv"])
                                + share * np.log(high["output_mv"] / low["output_mv"])))
    return None


def list_table(heading, widths, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [heading] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def area(run):
    figures = run.report.get("figures", {})
    if not isinstance(figures.get("ota.area_um2"), (int, float)):
        raise MeasureError(f"{run.folder}/report.json: no ota.area_um2 figure")
    return figures["ota.area_um2"]


# ----------------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------------

def number(value, digits):
    text = format(value, digits)
    return "0" if float(text) == 0 else text


def with_unit(text, unit):
    return text + ("" if unit in ("", "%") else " ") + unit


def quantity(result, corner):
    return with_unit(number(result.values[corner], result.line.digits), result.line.unit)


def cell(result, corner):
    value = result.values.get(corner)
    if value is None:
        return ""
    if value == NOT_MEASURED:
        return result.notes[corner][0]
    return quantity(result, corner) + (" (missed)" if result.missed(corner) else "")


def corner_words(entry):
    words = [] if entry["name"] == entry.get("process") else [entry["process"]]
    words += [f"{entry['vdd']:.2f} V", f"{entry['temp']:g} C"]
    if entry.get("res") and entry.get("res") == entry.get("cap"):
        words.append(f"{entry['res']} R and C")
    return f"{entry['name']} ({', '.join(words)})"


def command_words(run, config):
    text = f"signoff run {config}"
    if run.not_run:
        text += " --only " + ",".join(run.checks)
    return text


class Sheet:
    """Everything that the written parts say."""

    def __init__(self, results, every, corners, filter_run, power_run, ota_run, commits, netlists,
                 tones, ota_area, model_tones):
        self.results = results
        self.every = every
        self.corner_words = corners
        self.run, self.power, self.ota = filter_run, power_run, ota_run
        self.commit, self.design, self.simulator = commits
        self.netlist, self.ota_netlist = netlists
        self.tones = tones
        self.area = ota_area
        self.model_tones = model_tones
        self.by_row = {row.name: result for result in results for row in result.judges}

    def result(self, figure):
        return next(result for result in self.results if result.line.figure == figure)

    def row(self, name):
        return next(row for row in self.by_row[name].judges if row.name == name)

    def missed_rows(self):
        """Rows missed or not measured, with their corners."""
        found = {}
        for result in self.results:
            for row in result.judges:
                if row.stretch:
                    continue
                corners = [corner for corner in row.held
                           if result.values.get(corner) == NOT_MEASURED or result.missed(corner)]
                if corners:
                    found[row.name] = corners
        return found

    def lossy(self, corner):
        return corner in self.missed_rows().get(LOSSY_ROW, [])

    def power_corners(self):
        return [corner for corner in self.every if self.power.holds("power", corner)]

    def provenance(self, code, written):
        """Sentences on the runs, with code marking commands as the document
        does (`` in the datasheet, ` in the README)."""
        power = self.power_corners()
        sentences = [f"{code}{command_words(self.run, CONFIG)}{code} at commit {self.commit} in "
                     f"ngspice {self.simulator}, with {self.netlist}."]
        if self.design != self.commit:
            sentences.append(f"The {SOURCES} were last changed at commit {self.design}.")
        sentences.append(f"The OTA alone comes from {code}{command_words(self.ota, OTA_CONFIG)}"
                         f"{code} with {self.ota_netlist}, and the supply power at "
                         f"{listed(power)}, which the power row does not hold, from "
                         f"{code}signoff sim {CONFIG} power --corner {','.join(power)}{code} on "
                         "the same netlists, both at the same commit.")
        ended = f"The filter run ends {self.run.ended()}"
        if self.run.verdict == "PARTIAL":
            ended += f", because {code}--only{code} leaves the other checks out"
        sentences.append(ended + f", and the OTA run ends {self.ota.ended()}.")
        sentences.append(f"{code}make datasheet{code} made every run named here and wrote "
                         f"{written} from them.")
        return sentences

    def samples_words(self):
        sampled = [row for result in self.results for row in result.judges if row.samples]
        if not sampled:
            return []
        row = sampled[0]
        return [f"A mismatch figure is the {row.statistic} of {row.samples} fixed-seed samples."]

    def names(self, result):
        measured = list(result.measured())
        suffix = "" if len(measured) == len(self.every) else f" ({', '.join(measured)})"
        return result.line.words + suffix

    def bench(self, result, code):
        name = f"{code}{result.line.bench}{code}"
        return name + (f" of {code}{OTA_CONFIG}{code}" if result.runs[0] is self.ota else "")

    # Section 3 of the datasheet

    def characteristics(self):
        provenance = self.provenance("``", "this table and the paragraphs around it")
        opening = ["The table gives the least, typical and greatest value over the three corners.",
                   f"Typical is {TYPICAL}.",
                   "Each figure names the bench that measured it, and a parameter given at fewer "
                   "corners names them.",
                   "A figure that misses its row's limit at a corner where the row holds is marked "
                   "(missed).",
                   "The transistor figures come from " + provenance[0],
                   *provenance[1:],
                   "The model figures come from the ``model`` bench of the same run, whose fits "
                   "are taken from that run's own block simulations at each corner.",
                   *self.samples_words()]
        lines = paragraph(opening) + [
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "   :widths: 34 10 10 10 10 26",
            "",
            "   * - Parameter",
            "     - Least",
            "     - Typical",
            "     - Greatest",
            "     - Unit",
            "     - Run",
        ]
        for result in self.results:
            measured = result.measured()
            entries = ["", self.figure(result, TYPICAL), ""]
            if len(measured) > 1:
                entries[0] = self.figure(result, min(measured, key=measured.get))
                entries[2] = self.figure(result, max(measured, key=measured.get))
            lines.append(f"   * - {self.names(result)}")
            lines += [f"     - {entry}".rstrip() for entry in entries + [result.line.unit]]
            lines.append(f"     - {self.bench(result, '``')}, {result.line.kind}")
        return lines + [""] + paragraph(self.remarks())

    def figure(self, result, corner):
        value = result.values.get(corner)
        if value is None or value == NOT_MEASURED:
            return ""
        return number(value, result.line.digits) + (" (missed)" if result.missed(corner) else "")

    def remarks(self):
        sentences = []

        # Noise
        noise = self.result(MODEL_NOISE).measured()
        quietest = min(noise, key=noise.get)
        sentences.append(f"The output noise is least at {quietest}"
                         + (", where the lossy integrators also lower the gain (section 6)."
                            if self.lossy(quietest) else "."))

        # Figures that a run did not give
        for result in self.results:
            for corner, (_, detail) in result.notes.items():
                words = result.line.words[0].lower() + result.line.words[1:]
                text = f"The {words} at {corner} is not measured"
                if detail:
                    _, bands, gains = detail
                    text += (f", because in the {listed(f'{band} Hz' for band in bands)} "
                             f"range{'s' if len(bands) > 1 else ''} the common-mode loop gain "
                             "does not cross one")
                    if gains:
                        levels = ", ".join(f"{gain:.2f} dB at 0.1 Hz" for gain in gains.values())
                        text += f' ({levels}, "Design review", section 5.1)'
                sentences.append(text + ".")

        # Model tone
        if len(self.tones) == 1:
            corner, (modelled, transistors) = next(iter(self.tones.items()))
            sentences.append(f"At {corner} the model puts the THD of the ``model`` bench's tone "
                             f"({MODEL_TONE[2]}) at {modelled:.3f}%, and a transient of the "
                             f"transistors in the same bench gives {transistors:.3f}%.")
        elif self.tones:
            modelled, transistors = ([f"{figures[index]:.3f}% ({corner})"
                                      for corner, figures in self.tones.items()]
                                     for index in (0, 1))
            sentences.append(f"The model puts the THD of the ``model`` bench's tone "
                             f"({MODEL_TONE[2]}) at {listed(modelled)}, and a transient of the "
                             f"transistors in the same bench gives {listed(transistors)}.")

        # Figures beyond a limit that holds at fewer corners
        outside = {}
        for result in self.results:
            for row in result.judges:
                if row.stretch or set(row.held) >= set(self.every):
                    continue
                for corner, value in result.measured().items():
                    if corner not in row.held and row.margin(value) < 0:
                        outside.setdefault(corner, []).append((result, row))
        for corner, entries in outside.items():
            held = listed(ordered({held for _, row in entries for held in row.held}, self.every))
            figures = [f'"{result.line.words}" at {quantity(result, corner)} against {row.limit()}'
                       for result, row in entries]
            subject = "these figures lie" if len(figures) > 1 else "this figure lies"
            sentences.append(f"At {corner} {subject} outside limits that the specification holds "
                             f"at {held} only: {listed(figures)}.")

        sentences.append(f"The drawn OTA with its input capacitors covers {self.area:.0f} um2 "
                         "(``lvs`` check of the OTA run).")
        return sentences

    # Section 4 of the datasheet, the model's part

    def model(self):
        figures = {corner: self.run.figures("model", corner) for corner in self.every}
        for corner in self.every:
            if corner not in self.model_tones:
                raise MeasureError(f"no transistor tone at {corner}")

        lines = paragraph([
            f"The figures below come from the ``model`` bench's runs at {listed(self.every)} in "
            f"the filter run of section 3, at commit {self.commit}, and from two more transient "
            "tones of the transistors at each corner through the model's ``filter_thd`` deck in "
            "the same ``make datasheet``.",
            "The loop equations take each OTA's transconductance from an ac run of the OTA "
            "alone, fitted over 0.01 Hz to ten times the range's cutoff as a mid-band Gm with "
            "the bulks' shelf, one pole and a delay, and the capacitance and conductance of X "
            "and OUT from the filter with both nodes held, at the range's nominal cutoff. f0 and "
            "Q are those of the loop's denominator with the mid-band Gm and the node losses, and "
            "the -3 dB frequencies compare the equations' response, pole and delay included, "
            "with the transistors' ac run. They are given below.",
        ])
        lines.append("")
        rows = []
        for corner, values in figures.items():
            for band in ("300", "75"):
                rows.append([f"{corner}, {band} Hz range", f"{values[f'gm1_{band}_ns']:.2f}",
                             f"{values[f'pole_{band}_hz']:.0f}", f"{values[f'f0_{band}_hz']:.1f}",
                             f"{values[f'q_{band}']:.3f}", f"{values[f'f3db_model_{band}_hz']:.2f}",
                             f"{values[f'f3db_{band}_hz']:.2f}"])
        lines += list_table(["Corner and range", "Gm (nS)", "Pole (Hz)", "f0 (Hz)", "Q",
                             "-3 dB, model (Hz)", "-3 dB, transistors (Hz)"],
                            [24, 11, 11, 11, 9, 17, 17], rows)

        lines += paragraph([
            "The output noise of the 300 Hz range is modelled from each OTA's input-referred "
            "noise, fitted from a .noise run of the OTA alone as a thermal floor and a flicker "
            "term in 1/f^alpha over 1 Hz to 1 kHz, and carried to OUT through the loop's noise "
            "gain from each OTA's input. Its integral over 1 Hz to 1 kHz is compared with the "
            "transistors' .noise below, with OTA1's fit (OTA2's lies within 1% of it).",
        ])
        lines.append("")
        rows = [[corner, f"{values['thermal1_nv']:.0f}", f"{values['flicker1_nv'] / 1e3:.1f}",
                 f"{values['exponent1']:.2f}", f"{values['noise_model_uv']:.1f}",
                 f"{values['noise_uv']:.1f}", f"{values['noise_difference_pct']:+.2f}"]
                for corner, values in figures.items()]
        lines += list_table(["Corner", "OTA1 thermal (nV/sqrt(Hz))",
                             "OTA1 flicker at 1 Hz (uV/sqrt(Hz))", "alpha", "Model (uV rms)",
                             ".noise (uV rms)", "Difference (%)"],
                            [12, 16, 18, 8, 14, 14, 14], rows)

        # Which term sets the 1% point, and the transistors' own
        lines += paragraph([
            "The model's 1% THD amplitude comes from a time-domain run of the loop with the OTA's "
            "output currents, fitted from a DC sweep of the OTA alone on OTA2's bias unit over "
            "the bulks', the outputs' and the output common mode's range, for both integrators. "
            "The HD3 at that amplitude is split below into the pair's own terms (those of the "
            "bulk voltage alone) and the output terms (every term with the output voltage, which "
            "holds the junction and channel currents of the CMFB halves). A transient of the "
            "transistors runs at the model's 1% input and at two more inputs around it, and the "
            "transistors' 1% point is interpolated between the two tones around it on log axes. "
            "Both dynamic ranges take the transistors' .noise output noise over 1 Hz to 1 kHz. "
            "Where the two 1% points differ, the transistors' dynamic range is the filter's, and "
            "the ``dr`` row judges the model's.",
        ])
        lines.append("")
        rows = []
        for corner, values in figures.items():
            peak = one_percent(self.model_tones[corner])
            setter = "output terms" if values["hd3_output_pct"] >= values["hd3_pair_pct"] else "pair"
            dr = None if peak is None else values["dr_db"] + 20 * np.log10(peak / values["a1_mv"])
            rows.append([corner, f"{values['hd3_pair_pct']:.4f}", f"{values['hd3_output_pct']:.3f}",
                         setter, f"{values['a1_mv']:.1f}",
                         "not bracketed" if peak is None else f"{peak:.1f}",
                         f"{values['dr_db']:.2f}", "not bracketed" if dr is None else f"{dr:.2f}"])
        lines += list_table(["Corner", "HD3, pair (%)", "HD3, output terms (%)", "Sets the 1% point",
                             "1% peak, model (mV)", "1% peak, transistors (mV)", "DR, model (dB)",
                             "DR, transistors (dB)"], [10, 11, 12, 13, 13, 14, 12, 13], rows)

        lines.append("The tones are compared with the model in the table below.")
        lines.append("")
        rows = []
        for corner, points in self.model_tones.items():
            for point in points:
                model = ("beyond the fit" if point["model_output_mv"] is None else
                         f"{point['model_output_mv']:.1f} mV, {point['model_thd_pct']:.3f}%")
                rows.append([corner, f"{point['input_mv']:.1f} mV", f"{point['output_mv']:.1f} mV",
                             f"{point['thd_pct']:.3f}%", model, point["run"]])
        lines += list_table(["Corner", "Input peak", "Output, transistors", "THD, transistors",
                             "Model", "Run"], [10, 13, 15, 14, 22, 26], rows)
        return lines[:-1]

    # Section 6 of the datasheet

    def departures(self):
        missed = self.missed_rows()
        unlisted = sorted(set(missed) - {name for _, names, _ in DEPARTURES for name in names})
        if unlisted:
            raise MeasureError(f"row {', '.join(unlisted)} is missed, and section 6 has no line "
                               "for it in DEPARTURES")
        lines = paragraph(["The present figures come from the filter run of section 3, at commit "
                           f"{self.commit}."]) + [
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "   :widths: 36 22 22 20",
            "",
            "   * - Row",
            "     - Limit",
            "     - Present",
            "     - Best attempt",
        ]
        for words, names, best in DEPARTURES:
            names = [name for name in names if name in missed]
            if names:
                lines += [f"   * - {words}", f"     - {self.row(names[0]).limit()}",
                          f"     - {self.present(names, missed)}", f"     - {best}"]

        # Dynamic range at its least
        result, row = self.by_row[DR_ROW], self.row(DR_ROW)
        measured = result.measured()
        corner = min(measured, key=measured.get)
        peak = self.result(MODEL_PEAK)
        bound = row.low if row.low is not None else row.high
        verdict = "misses" if row.margin(measured[corner]) < 0 else "meets"
        loop = " of the lossy loop" if self.lossy(corner) else ""
        closing = [f"The dynamic range at {corner} ({quantity(result, corner)}, ``model`` bench of "
                   f"the filter run of section 3) {verdict} the specification's {bound:g} "
                   f"{row.unit}.",
                   f"It is set by the 1% THD amplitude{loop}, which the model puts at "
                   f"{quantity(peak, corner)} of output there (section 4)."]
        return lines + [""] + paragraph(closing)

    def present(self, names, missed):
        """The present figures of rows missed, grouped by corner."""
        parts = []
        for corner in ordered({corner for name in names for corner in missed[name]}, self.every):
            results = [self.by_row[name] for name in names if corner in missed[name]]
            if any(result.values[corner] == NOT_MEASURED for result in results):
                detail = results[0].notes[corner][1]
                parts.append(f"{NOT_MEASURED} at {corner}" + (f" ({detail[0]})" if detail else ""))
                continue
            numbers = [number(result.values[corner], result.line.digits) for result in results]
            parts.append(f"{with_unit(listed(numbers), results[0].line.unit)} at {corner}")
        return ", ".join(parts)

    # README

    def readme(self):
        provenance = self.provenance("`", "this paragraph and the table")
        sentences = ["Every figure below comes from " + provenance[0],
                     *provenance[1:],
                     "The well diodes of `circuits/wells.sp` sit on the OTA's well pins.",
                     "The rows marked (model) are computed by the Python model of `model/` from "
                     "the `model` bench's own block runs at the same corner.",
                     "A figure marked (missed) misses its row's limit, and a blank cell is a "
                     "corner at which no row holds the figure.",
                     *self.samples_words(),
                     f"The drawn OTA with its input capacitors covers {self.area:.0f} um2 (`lvs` "
                     "check of the OTA run).",
                     'The datasheet ("alabulk-lowpass datasheet", sections 3 and 6) gives the same '
                     "figures as least, typical and greatest, with the main curves.",
                     f"The corners are {listed(self.corner_words)}."]
        header = ["Figure", "Bench", *self.every, "Limit"]
        lines = [" ".join(sentences), "", table_line(header),
                 table_line(["-" * len(word) for word in header])]
        for result in self.results:
            marks = {"model": " (model)", "transistors (.noise)": " (.noise)"}
            words = result.line.words + marks.get(result.line.kind, "")
            bench = f"`{result.line.bench}`" + (f" (`{OTA_CONFIG}`)" if result.runs[0] is self.ota
                                                else "")
            cells = [cell(result, corner) for corner in self.every]
            lines.append(table_line([words, bench, *cells, limit_words(result.judges, self.every)]))
        return lines


def table_line(cells):
    return "|" + "|".join(f" {text} " if text else " " for text in cells) + "|"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def check_marks(path, marks):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text().split("\n")
    for begin, end in marks:
        if begin not in text or end not in text or text.index(end) < text.index(begin):
            raise MeasureError(f"{path}: the marks of the written part are missing or out of order")


def build(commit_file, filter_folder, power_folder, ota_folder, doc_folder, tones_file):
    commits = state(commit_file)
    written = Path(commit_file).stat().st_mtime
    model_tones = read_tones(tones_file, written)
    filter_run = Run(filter_folder, written)
    power_run = Run(power_folder, written, report=False)
    ota_run = Run(ota_folder, written)
    for plot in PLOTS:
        path = Path(doc_folder) / plot
        if not path.is_file() or path.stat().st_mtime < written:
            raise MeasureError(f"{path}: not drawn by this run")

    # Corners and rows of both configurations
    settings = configuration(CONFIG)
    corners = settings.get("corner", [])
    every = [entry["name"] for entry in corners]
    if [entry["name"] for entry in configuration(OTA_CONFIG).get("corner", [])] != every:
        raise MeasureError(f"{OTA_CONFIG}: other corners than {CONFIG}")
    row_table = {}
    for config in (CONFIG, OTA_CONFIG):
        for row in rows(config, None, None, stretch=True):
            row.held = row_corners(row, every)
            row_table[row.name] = row
    ota_benches = {bench["name"] for bench in configuration(OTA_CONFIG).get("bench", [])}

    results = [result for line in LINES
               if (result := gather(line, row_table, every, [filter_run, power_run], [ota_run],
                                    ota_benches)) is not None]
    judged = {row.name for result in results for row in result.judges}
    unjudged = sorted(set(row_table) - judged)
    if unjudged:
        raise MeasureError(f"row {', '.join(unjudged)} is in no line of the table")

    # Netlists
    netlist = filter_run.cells()
    if power_run.cells() != netlist:
        raise MeasureError(f"{power_folder}: other netlists than {filter_folder}")
    ota_cells = ota_run.cells()
    netlists = (netlist_words(netlist, parasitics(CONFIG)),
                netlist_words(ota_cells, parasitics(OTA_CONFIG), top=None))
    print(f"netlists: {netlist_label(netlist)}; OTA run: {netlist_label(ota_cells)}")

    return Sheet(results, every, [corner_words(entry) for entry in corners], filter_run, power_run,
                 ota_run, commits, netlists, tone_figures(filter_run, row_table, every),
                 area(ota_run), model_tones)


def main(arguments):
    if len(arguments) != 7:
        sys.exit("usage: python3 -m model.datasheet COMMIT_FILE FILTER_RUN POWER_RUN OTA_RUN "
                 "TONES DATASHEET README")
    commit_file, filter_folder, power_folder, ota_folder, tones_file, datasheet, readme = arguments
    check_marks(datasheet, SHEET_MARKS.values())
    check_marks(readme, [README_MARKS])
    sheet = build(commit_file, filter_folder, power_folder, ota_folder, Path(datasheet).parent,
                  tones_file)
    parts = {"characteristics": sheet.characteristics(), "model": sheet.model(),
             "departures": sheet.departures()}
    text = sheet.readme()
    for name, lines in parts.items():
        update(datasheet, lines, SHEET_MARKS[name])
    update(readme, text, README_MARKS)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"datasheet: {error}")
