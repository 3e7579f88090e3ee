# ----------------------------------------------------------------------------
# bench.py  model bench: block runs, fits and figures at one corner
# ----------------------------------------------------------------------------
# Run as `python3 -m model.bench` from the project root, with the variables
# that signoff sets for a command bench.

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import filter, measure, raw

DECKS = Path(__file__).parent / "decks"
ROOT = Path.cwd()

SIGNAL_HZ = 60
CHECK_PEAK = 0.2
NOISE_BAND = (1, 1000)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def top_level(folder):
    """circuits/lowpass.sp without its includes, whose cells the header and
    netlist bring."""
    lines = (ROOT / "circuits" / "lowpass.sp").read_text().splitlines()
    path = folder / "lowpass_top.sp"
    path.write_text("\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n")
    return path


def simulate(name, folder, replacements, outputs):
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in replacements.items():
        text = re.sub(rf"^\.include {key}$", f'.include "{value}"', text, flags=re.M)
        text = text.replace(key, str(value))
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    # ngspice starts in its own mode, not in the HSPICE mode of signoff's
    # start-up file: there, every point of the forced-output DC sweep falls
    # back to gmin stepping, and ota_dc takes about twenty minutes at tt
    # instead of ten seconds.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT).returncode

    # ngspice leaves its exit status at zero for most errors in a control
    # block, so the log is read too.
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if status or errors:
        raise SimulationError(f"{deck.name}: exit status {status}; " + "; ".join(errors[:3]))
    return read_runs(folder, outputs)


def read_runs(folder, names):
    return {name: raw.read(Path(folder) / name) for name in names}


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def transfers(runs, vcm):
    """Differential and common-mode output currents of the OTA alone."""
    columns = {key: [] for key in ("vb", "vd", "vc", "differential", "common")}
    for vectors in runs.values():
        positive = np.real(raw.vector(vectors, "v(outp)"))
        negative = np.real(raw.vector(vectors, "v(outn)"))
        into_positive = np.real(raw.vector(vectors, "i(vhp)"))
        into_negative = np.real(raw.vector(vectors, "i(ehn)"))
        columns["vb"].append(np.real(raw.vector(vectors, "v(bp)") - raw.vector(vectors, "v(bn)")))
        columns["vd"].append(positive - negative)
        columns["vc"].append((positive + negative) / 2 - vcm)
        columns["differential"].append((into_positive - into_negative) / 2)
        columns["common"].append((into_positive + into_negative) / 2)
    vb, vd, vc, differential, common = (np.concatenate(columns[key]) for key in columns)
    return (filter.fit_transfer(vb, vd, vc, differential),
            filter.fit_transfer(vb, vd, vc, common))


def node(vectors, current, at_hz=300, less=None):
    """Differential capacitance and conductance of a held node, from the
    current that its source takes, less a transconductance that drives it."""
    frequency = raw.scale(vectors)
    index = np.argmin(np.abs(frequency - at_hz))
    admittance = -raw.vector(vectors, current)[index]
    if less is not None:
        admittance -= less[index]
    return admittance.imag / (2 * np.pi * frequency[index]), admittance.real


def side_capacitance(vectors, positive, negative, at_hz=300):
    """Capacitance of one side to ground, from the common mode that 1 A a
    side raises."""
    frequency = raw.scale(vectors)
    index = np.argmin(np.abs(frequency - at_hz))
    common = (raw.vector(vectors, positive)[index] + raw.vector(vectors, negative)[index]) / 2
    return (1 / common).imag / (2 * np.pi * frequency[index])


# ----------------------------------------------------------------------------
# Model at one corner
# ----------------------------------------------------------------------------

NODE_RUNS = ["nodes_gm_300.raw", "nodes_x_300.raw", "nodes_out_300.raw", "nodes_x_cm.raw",
             "nodes_out_cm.raw", "nodes_gm_75.raw", "nodes_x_75.raw", "nodes_out_75.raw"]
OTA_RUNS = [f"ota_dc_{n}.raw" for n in range(5)]
FILTER_RUNS = ["response_300.raw", "noise_300.raw", "response_75.raw"]


def small_signal(nodes, band):
    """Ota, C1, G1, C2 and G2 of one range, from the filter with X and OUT
    held."""
    gm_run = nodes[f"nodes_gm_{band}.raw"]
    ota = filter.Ota(raw.scale(gm_run), raw.vector(gm_run, "i(vxd)"))
    c1, g1 = node(nodes[f"nodes_x_{band}.raw"], "i(vxd)")
    c2, g2 = node(nodes[f"nodes_out_{band}.raw"], "i(vod)", less=raw.vector(gm_run, "i(vxd)"))
    return ota, c1, g1, c2, g2


def response(response_run, ota):
    """Frequencies, the transistors' gain and the response's complex value,
    where the transconductance was measured."""
    frequency = raw.scale(response_run)
    measured = measure.inside(frequency, ota.frequency)
    gain = raw.vector(response_run, "v(outp)") - raw.vector(response_run, "v(outn)")
    return frequency[measured], gain[measured]


def large_signal(ota_runs, nodes, vcm):
    """The loop of the 300 Hz range, and its rest common mode from VCM."""
    differential, common = transfers(ota_runs, vcm)
    common_mode = filter.rest(common)
    bulk_gm = float(differential.current(1e-3, 0, common_mode)
                    - differential.current(-1e-3, 0, common_mode)) / 2e-3
    ota, c1, _, c2, _ = small_signal(nodes, "300")
    loop = filter.Loop(
        differential=differential, common=common,
        divider=abs(ota.transconductance([SIGNAL_HZ])[0]) / bulk_gm, c1=c1, c2=c2,
        c1_side=side_capacitance(nodes["nodes_x_cm.raw"], "v(xp)", "v(xn)"),
        c2_side=side_capacitance(nodes["nodes_out_cm.raw"], "v(outp)", "v(outn)"))
    return loop, common_mode


def transistor_tone(tone):
    """Output peak and THD of a transient of the transistors at 60 Hz."""
    output = np.real(raw.vector(tone, "v(outp)") - raw.vector(tone, "v(outn)"))
    lines = measure.harmonics(raw.scale(tone), output, SIGNAL_HZ)
    return lines[0], measure.thd_pct(lines)


def figures(ota_runs, nodes, filter_runs, vcm):
    result = {}

    # -3 dB frequencies of both ranges
    errors = []
    for band in ("300", "75"):
        ota, c1, g1, c2, g2 = small_signal(nodes, band)
        frequency, transistors = response(filter_runs[f"response_{band}.raw"], ota)
        modelled = filter.response(frequency, ota, c1, g1, c2, g2)
        f3db_transistors = measure.f3db(frequency, 20 * np.log10(np.abs(transistors)))
        f3db_model = measure.f3db(frequency, 20 * np.log10(np.abs(modelled)))
        errors.append(100 * (f3db_model / f3db_transistors - 1))
        result.update({f"gm_{band}_ns": abs(ota.transconductance([SIGNAL_HZ])[0]) * 1e9,
                       f"c1_{band}_pf": c1 * 1e12, f"g1_{band}_ns": g1 * 1e9,
                       f"c2_{band}_pf": c2 * 1e12, f"g2_{band}_ns": g2 * 1e9,
                       f"f3db_{band}_hz": f3db_transistors, f"f3db_model_{band}_hz": f3db_model})
    result["f3db_error_pct"] = abs(measure.worst(errors))

    # 1% THD amplitude at 60 Hz in the 300 Hz range
    loop, common_mode = large_signal(ota_runs, nodes, vcm)
    a1, capped = filter.amplitude_at(loop, SIGNAL_HZ)

    # Dynamic range against the transistors' output noise
    noise = filter_runs["noise_300.raw"]
    noise_rms = measure.noise_rms(raw.scale(noise), raw.vector(noise, "onoise_spectrum"), *NOISE_BAND)
    result.update({"divider": loop.divider, "common_mode_mv": common_mode * 1e3,
                   "a1_mv": a1 * 1e3, "a1_capped": int(capped), "noise_uv": noise_rms * 1e6,
                   "dr_db": 20 * np.log10(a1 / np.sqrt(2) / noise_rms)})
    return result, loop


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        cells = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
                 "WELLS": ROOT / "circuits" / "wells.sp"}
        return folder, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VCM"]), cells
    except KeyError as missing:
        sys.exit(f"model bench: {missing} is not set; signoff runs this bench")


def main():
    folder, corner, vcm, cells = environment()
    cells["TOP"] = top_level(folder)

    ota_runs = simulate("ota_dc", folder, cells, OTA_RUNS)
    nodes = simulate("filter_nodes", folder, cells, NODE_RUNS)
    filter_runs = simulate("filter_ac", folder, cells, FILTER_RUNS)
    result, loop = figures(ota_runs, nodes, filter_runs, vcm)

    # At typical, THD at 200 mV against a transient of the transistors
    if corner == "tt":
        tone = simulate("filter_thd", folder, dict(cells, AMPLITUDE=CHECK_PEAK / 2), ["thd.raw"])
        _, thd_transistors = transistor_tone(tone["thd.raw"])
        thd_model = filter.distortion(loop, [CHECK_PEAK], SIGNAL_HZ)[1][0]
        difference = 100 * (thd_model / thd_transistors - 1)
        result.update({"thd_pct": thd_transistors, "thd_model_pct": thd_model,
                       "thd_difference_pct": difference, "thd_error_pct": abs(difference)})

    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, raw.RawFileError, measure.MeasureError) as error:
        sys.exit(f"model bench: {error}")
