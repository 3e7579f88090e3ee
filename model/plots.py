# ----------------------------------------------------------------------------
# plots.py  datasheet curves from the model bench's runs
# ----------------------------------------------------------------------------
# python3 -m model.plots response OUT.png RUN
# python3 -m model.plots datasheet RUNS WORK DOC
# RUN is one corner's folder of the model bench, RUNS the folder that holds
# one such folder for each corner. WORK takes the tone runs and tones.csv.

import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import bench, filter, measure, raw

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PARTS = {"ota1 thermal": ("OTA1 thermal", "--"), "ota1 flicker": ("OTA1 flicker", ":"),
         "ota2 thermal": ("OTA2 thermal", "-."), "ota2 flicker": ("OTA2 flicker", (0, (1, 3)))}

# Transistor tones at these multiples of the model's 1% THD input, beside
# the bench's own at 1.0, so that the transistors' 1% point lies between two
TONE_SCALES = (0.8, 1.25)


def vcm(folder):
    """VCM of a run, from the .param line of its header."""
    for line in (Path(folder) / "header.spice").read_text().splitlines():
        if line.replace(" ", "").lower().startswith(".paramvcm="):
            return float(line.split("=", 1)[1])
    raise measure.MeasureError(f"{folder}: the header sets no vcm")


def printed(folder):
    """The figures that the model bench printed in a run folder."""
    path = Path(folder) / "command.log"
    figures = measure.printed(path)
    for name in ("a1_input_mv", "a1_mv", "thd_pct", "thd_model_pct", "thd_output_mv", "noise_uv",
                 "dr_db", "hd3_pair_pct", "hd3_output_pct"):
        if name not in figures:
            raise measure.MeasureError(f"{path}: no figure {name}")
    return figures


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


@dataclass
class Corner:
    """The model bench's run folder at one corner, and the model's fits
    from it."""
    folder: Path
    small: dict
    noises: list
    large: filter.Loop


def fits(folder):
    ota_ac = bench.read_runs(folder, bench.OTA_AC_RUNS)
    nodes = bench.read_runs(folder, bench.NODE_RUNS)
    small = {band: bench.small_signal(ota_ac, nodes, band)[0] for band in ("300", "75")}
    large, _ = bench.large_signal(bench.read_runs(folder, bench.OTA_RUNS), nodes, vcm(folder),
                                  small["300"])
    return Corner(Path(folder), small, bench.noise(ota_ac)[0], large)


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def response(path, corners):
    """Gain of both ranges, transistors solid and model dashed."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, model in corners.items():
        colour = CORNERS[corner]
        for band in ("300", "75"):
            run = raw.read(model.folder / f"response_{band}.raw")
            frequency, transistors = bench.response(run, model.small[band])
            modelled = filter.response(frequency, model.small[band])
            axes.semilogx(frequency, 20 * np.log10(np.abs(transistors)), "-", color=colour,
                          label=f"{corner}, transistors" if band == "300" else None)
            axes.semilogx(frequency, 20 * np.log10(np.abs(modelled)), "--", color=colour,
                          label=f"{corner}, model" if band == "300" else None)
    axes.set(xlabel="Frequency (Hz)", ylabel="Gain (dB)", ylim=(-45, 5))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, path)


def noise(path, corners):
    """Output noise density of the 300 Hz range, transistors against the
    model and its parts, one panel a corner."""
    figure, panels = plt.subplots(1, len(corners), figsize=(10, 3.4), sharey=True)
    for axes, (corner, model) in zip(np.atleast_1d(panels), corners.items()):
        filter_runs = bench.read_runs(model.folder, ["noise_300.raw"])
        frequency, transistors, parts = bench.model_noise(filter_runs, model.small["300"],
                                                          model.noises)
        axes.loglog(frequency, transistors * 1e6, "-", color=CORNERS[corner], linewidth=2.5,
                    alpha=0.5, label="transistors (.noise)")
        axes.loglog(frequency, np.sqrt(sum(parts.values())) * 1e6, "-", color="black",
                    linewidth=1, label="model")
        for key, (label, style) in PARTS.items():
            axes.loglog(frequency, np.sqrt(parts[key]) * 1e6, linestyle=style, color="grey",
                        linewidth=1, label=label)
        axes.set(title=corner, xlabel="Frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
    np.atleast_1d(panels)[0].set(ylabel="Output density (uV/sqrt(Hz))")
    np.atleast_1d(panels)[0].legend(fontsize=7, loc="lower left")
    save(figure, path)


def distortion(path, corners, tones_found):
    """THD at 60 Hz against the output peak, model lines and transistor
    points."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, model in corners.items():
        colour = CORNERS[corner]
        outputs, thd = [], []
        for peak in np.geomspace(0.02, 0.6, 16):
            try:
                output, distorted, _ = filter.distortion(model.large, [peak], bench.SIGNAL_HZ)
            except filter.OutsideFit:
                break
            outputs.append(output[0])
            thd.append(distorted[0])
        axes.loglog(np.array(outputs) * 1e3, thd, "-", color=colour, label=f"{corner}, model")
        points = tones_found[corner]
        axes.loglog([point["output_mv"] for point in points], [point["thd_pct"] for point in points],
                    "o", color=colour, label=f"{corner}, transistors")
    axes.axhline(1, color="grey", linewidth=0.8)
    axes.set(xlabel="Output peak, differential (mV)", ylabel="THD (%)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


# ----------------------------------------------------------------------------
# Transistor tones
# ----------------------------------------------------------------------------

def tones(corners, work):
    """Transistor and model tones at 60 Hz around the model's 1% THD input.
    The model bench's own tone at that input is reused."""
    found = {}
    for corner, model in corners.items():
        folder = model.folder.resolve()
        figures = printed(folder)
        cells = {"HEADER": folder / "header.spice", "NETLIST": folder / "cells.spice",
                 "WELLS": bench.ROOT / "circuits" / "wells.sp"}
        points = [{"input_mv": figures["a1_input_mv"], "output_mv": figures["thd_output_mv"],
                   "thd_pct": figures["thd_pct"], "run": f"model bench, {corner}"}]
        for scale in TONE_SCALES:
            peak = figures["a1_input_mv"] * scale / 1e3
            run = Path(work).resolve() / f"tone_{corner}_{scale:g}"
            run.mkdir(parents=True, exist_ok=True)
            cells["TOP"] = bench.top_level(run)
            tone = bench.simulate("filter_thd", run, dict(cells, AMPLITUDE=peak / 2), ["thd.raw"])
            output, thd = bench.transistor_tone(tone["thd.raw"])
            points.append({"input_mv": peak * 1e3, "output_mv": output * 1e3, "thd_pct": thd,
                           "run": f"filter_thd deck, {corner}"})
        for point in points:
            try:
                output, thd, _ = filter.distortion(model.large, [point["input_mv"] / 1e3],
                                                   bench.SIGNAL_HZ)
                point["model_output_mv"], point["model_thd_pct"] = output[0] * 1e3, thd[0]
            except filter.OutsideFit:
                point["model_output_mv"] = point["model_thd_pct"] = None
            print(f"{corner}, {point['input_mv']:.1f} mV in: output peak {point['output_mv']:.1f} mV, "
                  f"THD {point['thd_pct']:.3f}% ({point['run']})")
        found[corner] = sorted(points, key=lambda point: point["input_mv"])
    return found


def write_tones(path, found):
    """The tones as a table for the datasheet generator."""
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "input_mv", "output_mv", "thd_pct", "model_output_mv",
                        "model_thd_pct", "run"])
        for corner, points in found.items():
            for point in points:
                table.writerow([corner] + [f"{point[key]:.6g}" if point[key] is not None else ""
                                           for key in ("input_mv", "output_mv", "thd_pct",
                                                       "model_output_mv", "model_thd_pct")]
                               + [point["run"]])
    print(f"wrote {path}")


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "response":
        response(arguments[1], {"tt": fits(arguments[2])})
    elif len(arguments) == 4 and arguments[0] == "datasheet":
        runs, work, doc = (Path(argument) for argument in arguments[1:])
        corners = {corner: fits(runs / corner) for corner in CORNERS}
        found = tones(corners, work)
        write_tones(Path(work) / "tones.csv", found)
        response(doc / "response.png", corners)
        noise(doc / "noise.png", corners)
        distortion(doc / "thd_amplitude.png", corners, found)
    else:
        sys.exit("usage: python3 -m model.plots response OUT RUN | datasheet RUNS WORK DOC")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (bench.SimulationError, raw.RawFileError, measure.MeasureError) as error:
        sys.exit(f"plots: {error}")
