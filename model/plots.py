# ----------------------------------------------------------------------------
# plots.py  datasheet curves from the model bench's runs
# ----------------------------------------------------------------------------
# python3 -m model.plots response OUT.png RUN
# python3 -m model.plots datasheet RUNS WORK DOC
# RUN is one corner's folder of the model bench, RUNS the folder that holds
# one such folder for each corner.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import bench, filter, measure, raw

CORNERS = {"tt": ("tt", "tab:blue"), "ss_cold": ("ss_cold", "tab:green"),
           "ff_hot": ("ff_hot", "tab:red")}


def vcm(folder):
    """VCM of a run, from the .param line of its header."""
    for line in (Path(folder) / "header.spice").read_text().splitlines():
        if line.replace(" ", "").lower().startswith(".paramvcm="):
            return float(line.split("=", 1)[1])
    raise measure.MeasureError(f"{folder}: the header sets no vcm")


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def response(path, folders):
    """Gain of both ranges, transistors solid and model dashed."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, folder in folders.items():
        label, colour = CORNERS[corner]
        nodes = bench.read_runs(folder, bench.NODE_RUNS)
        runs = bench.read_runs(folder, ["response_300.raw", "response_75.raw"])
        for band, style in (("300", "-"), ("75", "-")):
            ota, c1, g1, c2, g2 = bench.small_signal(nodes, band)
            frequency, transistors = bench.response(runs[f"response_{band}.raw"], ota)
            modelled = filter.response(frequency, ota, c1, g1, c2, g2)
            axes.semilogx(frequency, 20 * np.log10(np.abs(transistors)), style, color=colour,
                          label=f"{label}, transistors" if band == "300" else None)
            axes.semilogx(frequency, 20 * np.log10(np.abs(modelled)), "--", color=colour,
                          label=f"{label}, model" if band == "300" else None)
    axes.set(xlabel="Frequency (Hz)", ylabel="Gain (dB)", ylim=(-45, 5))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, path)


def distortion(path, folders, points):
    """THD at 60 Hz against the output peak, model lines and transistor
    points."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, folder in folders.items():
        label, colour = CORNERS[corner]
        loop, _ = bench.large_signal(bench.read_runs(folder, bench.OTA_RUNS),
                                     bench.read_runs(folder, bench.NODE_RUNS), vcm(folder))
        outputs, thd = filter.distortion(loop, np.geomspace(0.02, 0.5, 16), bench.SIGNAL_HZ)
        inside = outputs <= loop.differential.spans[1]
        axes.loglog(outputs[inside] * 1e3, thd[inside], "-", color=colour, label=f"{label}, model")
    for corner, corner_points in points.items():
        label, colour = CORNERS[corner]
        output_mv, thd = zip(*corner_points)
        axes.loglog(output_mv, thd, "o", color=colour, label=f"{label}, transistors")
    axes.axhline(1, color="grey", linewidth=0.8)
    axes.set(xlabel="Output peak, differential (mV)", ylabel="THD (%)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def noise(path, folders):
    """Output noise density and its integral from 1 Hz, 300 Hz range."""
    figure, (density_axes, total_axes) = plt.subplots(1, 2, figsize=(7, 3.2))
    for corner, folder in folders.items():
        label, colour = CORNERS[corner]
        vectors = raw.read(Path(folder) / "noise_300.raw")
        frequency = raw.scale(vectors)
        density = np.real(raw.vector(vectors, "onoise_spectrum"))
        total = [measure.noise_rms(frequency, density, 1, high) for high in frequency[1:]]
        density_axes.loglog(frequency, density * 1e6, color=colour, label=label)
        total_axes.semilogx(frequency[1:], np.array(total) * 1e6, color=colour, label=label)
    density_axes.set(xlabel="Frequency (Hz)", ylabel="Density (uV/sqrt(Hz))")
    total_axes.set(xlabel="Upper frequency (Hz)", ylabel="RMS from 1 Hz (uV)")
    for axes in (density_axes, total_axes):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    save(figure, path)


# ----------------------------------------------------------------------------
# Transistor tones
# ----------------------------------------------------------------------------

# No tone at ss_cold: with trapezoidal steps its 10000 s operating-point
# transient does not finish in ten minutes there.
TONES_MV = {"tt": (100, 200, 300), "ff_hot": (75, 200)}


def tones(folders, work):
    """Output peak and THD of the transistor filter at 60 Hz for each input
    peak of TONES_MV. The model bench's own 200 mV tone at tt is reused."""
    points = {}
    for corner, folder in folders.items():
        if corner not in TONES_MV:
            continue
        folder = Path(folder).resolve()
        cells = {"HEADER": folder / "header.spice", "NETLIST": folder / "cells.spice",
                 "WELLS": bench.ROOT / "circuits" / "wells.sp"}
        for peak_mv in TONES_MV[corner]:
            if corner == "tt" and peak_mv == 200:
                run, tone = folder, raw.read(folder / "thd.raw")
            else:
                run = Path(work).resolve() / f"tone_{corner}_{peak_mv}"
                run.mkdir(parents=True, exist_ok=True)
                cells["TOP"] = bench.top_level(run)
                tone = bench.simulate("filter_thd", run, dict(cells, AMPLITUDE=peak_mv / 2000),
                                      ["thd.raw"])["thd.raw"]
            peak, thd = bench.transistor_tone(tone)
            points.setdefault(corner, []).append((peak * 1e3, thd))
            print(f"{corner}, {peak_mv} mV in: output peak {peak * 1e3:.1f} mV, THD {thd:.3f} % ({run})")
    return points


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "response":
        response(arguments[1], {"tt": Path(arguments[2])})
    elif len(arguments) == 4 and arguments[0] == "datasheet":
        runs, work, doc = (Path(argument) for argument in arguments[1:])
        folders = {corner: runs / corner for corner in CORNERS}
        response(doc / "response.png", folders)
        noise(doc / "noise.png", folders)
        distortion(doc / "thd_amplitude.png", folders, tones(folders, work))
    else:
        sys.exit(__doc__ or "usage: python3 -m model.plots response OUT RUN | datasheet RUNS WORK DOC")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (bench.SimulationError, raw.RawFileError, measure.MeasureError) as error:
        sys.exit(f"plots: {error}")
