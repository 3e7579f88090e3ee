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


def node(vectors, current, at_hz, less=None):
    """Differential capacitance and conductance of a held node, from the
    current that its source takes, less a transconductance that drives it."""
    frequency = raw.scale(vectors)
    index = np.argmin(np.abs(frequency - at_hz))
    admittance = -raw.vector(vectors, current)[index]
    if less is not None:
        admittance -= less.transconductance([frequency[index]])[0]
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

NODE_RUNS = ["nodes_x_300.raw", "nodes_out_300.raw", "nodes_x_cm.raw", "nodes_out_cm.raw",
             "nodes_x_75.raw", "nodes_out_75.raw"]
OTA_RUNS = [f"ota_dc_{n}.raw" for n in range(7)]
OTA_AC_RUNS = [f"ota_{kind}_{band}.raw" for band in ("300", "75")
               for kind in ("gm1", "gm2", "noise1", "noise2")]
FILTER_RUNS = ["response_300.raw", "noise_300.raw", "response_75.raw"]

# Nominal cutoff of each range. The OTA fit runs from 0.01 Hz to ten times
# it, and each node is read at it.
CUTOFF_HZ = {"300": 300, "75": 75}


def otas(ota_ac, band):
    """Fits of both OTAs' transconductance from each input pair, OTA1 from
    IN and from OUT, OTA2 from X and from OUT, with the worst fit error."""
    span = (0.01, 10 * CUTOFF_HZ[band])
    first, second = ota_ac[f"ota_gm1_{band}.raw"], ota_ac[f"ota_gm2_{band}.raw"]
    fits = [filter.fit_ota(raw.scale(run), sign * raw.vector(run, current), span)
            for current in ("i(vhold1)", "i(vhold2)")
            for run, sign in ((first, 1), (second, -1))]
    return [ota for ota, _ in fits], max(error for _, error in fits)


def small_signal(ota_ac, nodes, band):
    """The loop of one range: the OTAs from their block runs, and C1, G1, C2
    and G2 from the filter with X and OUT held, at the range's cutoff."""
    (gm1, gm1_out, gm2, gm2_out), error = otas(ota_ac, band)
    c1, g1 = node(nodes[f"nodes_x_{band}.raw"], "i(vxd)", CUTOFF_HZ[band])
    c2, g2 = node(nodes[f"nodes_out_{band}.raw"], "i(vod)", CUTOFF_HZ[band], less=gm2_out)
    return filter.Integrators(gm1, gm1_out, gm2, gm2_out, c1, g1, c2, g2), error


def response(response_run, loop):
    """Frequencies and the transistors' gain where the OTAs were fitted."""
    frequency = raw.scale(response_run)
    fitted = measure.inside(frequency, loop.gm1.span)
    gain = raw.vector(response_run, "v(outp)") - raw.vector(response_run, "v(outn)")
    return frequency[fitted], gain[fitted]


def noise(ota_ac, band="300"):
    """Input-referred noise fits of OTA1 and OTA2 over the noise band."""
    fits = [filter.fit_noise(raw.scale(ota_ac[name]), raw.vector(ota_ac[name], "inoise_spectrum"),
                             NOISE_BAND)
            for name in (f"ota_noise1_{band}.raw", f"ota_noise2_{band}.raw")]
    return [fit for fit, _ in fits], max(error for _, error in fits)


def model_noise(filter_runs, loop, noises):
    """Frequencies, the transistors' output noise density and the model's
    parts, 300 Hz range."""
    run = filter_runs["noise_300.raw"]
    frequency = raw.scale(run)
    band = measure.inside(frequency, NOISE_BAND)
    parts = filter.output_noise(frequency[band], loop, *noises)
    return frequency[band], np.real(raw.vector(run, "onoise_spectrum"))[band], parts


def large_signal(ota_runs, nodes, vcm, loop):
    """The large-signal loop of the 300 Hz range, and its rest common mode
    from VCM."""
    differential, common = transfers(ota_runs, vcm)
    common_mode = filter.rest(common)
    bulk_gm = float(differential.current(1e-3, 0, common_mode)
                    - differential.current(-1e-3, 0, common_mode)) / 2e-3
    signal = loop.gm1.transconductance([SIGNAL_HZ])[0]
    large = filter.Loop(
        differential=differential, common=common, divider=abs(signal) / bulk_gm,
        c1=loop.c1, c2=loop.c2,
        c1_side=side_capacitance(nodes["nodes_x_cm.raw"], "v(xp)", "v(xn)"),
        c2_side=side_capacitance(nodes["nodes_out_cm.raw"], "v(outp)", "v(outn)"))
    return large, common_mode


def transistor_tone(tone):
    """Output peak and THD of a transient of the transistors at 60 Hz."""
    output = np.real(raw.vector(tone, "v(outp)") - raw.vector(tone, "v(outn)"))
    lines = measure.harmonics(raw.scale(tone), output, SIGNAL_HZ)
    return lines[0], measure.thd_pct(lines)


def figures(ota_runs, ota_ac, nodes, filter_runs, vcm):
    result = {}

    # Loop equations and -3 dB frequencies of both ranges
    errors, loops = [], {}
    for band in ("300", "75"):
        loop, fit_error = small_signal(ota_ac, nodes, band)
        frequency, transistors = response(filter_runs[f"response_{band}.raw"], loop)
        f3db_transistors = measure.f3db(frequency, 20 * np.log10(np.abs(transistors)))
        f3db_model = measure.f3db(frequency, 20 * np.log10(np.abs(filter.response(frequency, loop))))
        errors.append(100 * (f3db_model / f3db_transistors - 1))
        w0, q = filter.natural(loop)
        loops[band] = loop
        result.update({
            f"gm1_{band}_ns": loop.gm1.gm * 1e9, f"gm2_{band}_ns": loop.gm2.gm * 1e9,
            f"pole_{band}_hz": loop.gm1.pole_hz, f"delay_{band}_us": loop.gm1.delay_s * 1e6,
            f"bulk_{band}_hz": loop.gm1.bulk_hz, f"fit_error_{band}_pct": 100 * fit_error,
            f"c1_{band}_pf": loop.c1 * 1e12, f"g1_{band}_ns": loop.g1 * 1e9,
            f"c2_{band}_pf": loop.c2 * 1e12, f"g2_{band}_ns": loop.g2 * 1e9,
            f"f0_{band}_hz": w0 / (2 * np.pi), f"q_{band}": q,
            f"f3db_{band}_hz": f3db_transistors, f"f3db_model_{band}_hz": f3db_model})
    result["f3db_error_pct"] = abs(measure.worst(errors))

    # Output noise, 300 Hz range, model against .noise
    noises, noise_error = noise(ota_ac)
    frequency, transistors, parts = model_noise(filter_runs, loops["300"], noises)
    noise_rms = measure.noise_rms(frequency, transistors, *NOISE_BAND)
    noise_model = measure.noise_rms(frequency, np.sqrt(sum(parts.values())), *NOISE_BAND)
    difference = 100 * (noise_model / noise_rms - 1)
    for index, ota in enumerate(noises, 1):
        result.update({f"thermal{index}_nv": np.sqrt(ota.thermal) * 1e9,
                       f"flicker{index}_nv": np.sqrt(ota.flicker) * 1e9,
                       f"exponent{index}": ota.exponent})
    result.update({"noise_fit_error_db": 10 * noise_error / np.log(10),
                   "noise_uv": noise_rms * 1e6, "noise_model_uv": noise_model * 1e6,
                   "noise_difference_pct": difference, "noise_error_pct": abs(difference)})

    # 1% THD amplitude at 60 Hz in the 300 Hz range, and the pair's share
    large, common_mode = large_signal(ota_runs, nodes, vcm, loops["300"])
    peak_in, a1, capped = filter.amplitude_at(large, SIGNAL_HZ)
    _, thd, hd3 = filter.distortion(large, [peak_in], SIGNAL_HZ)
    hd3_pair = filter.distortion(large.part(pair=True), [peak_in], SIGNAL_HZ)[2]
    hd3_output = filter.distortion(large.part(pair=False), [peak_in], SIGNAL_HZ)[2]
    result.update({"divider": large.divider, "common_mode_mv": common_mode * 1e3,
                   "a1_mv": a1 * 1e3, "a1_input_mv": peak_in * 1e3, "a1_capped": int(capped),
                   "hd3_pct": hd3[0], "hd3_pair_pct": hd3_pair[0], "hd3_output_pct": hd3_output[0],
                   "thd_model_pct": thd[0],
                   "dr_db": 20 * np.log10(a1 / np.sqrt(2) / noise_rms)})
    return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        cells = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
                 "WELLS": ROOT / "circuits" / "wells.sp"}
        return folder, float(os.environ["SIGNOFF_VCM"]), cells
    except KeyError as missing:
        sys.exit(f"model bench: {missing} is not set; signoff runs this bench")


def main():
    folder, vcm, cells = environment()
    cells["TOP"] = top_level(folder)

    ota_runs = simulate("ota_dc", folder, cells, OTA_RUNS)
    ota_ac = simulate("ota_ac", folder, cells, OTA_AC_RUNS)
    nodes = simulate("filter_nodes", folder, cells, NODE_RUNS)
    filter_runs = simulate("filter_ac", folder, cells, FILTER_RUNS)
    result = figures(ota_runs, ota_ac, nodes, filter_runs, vcm)

    # Transistors at the model's own 1% THD input, against the model there
    peak_in = result["a1_input_mv"] / 1e3
    tone = simulate("filter_thd", folder, dict(cells, AMPLITUDE=peak_in / 2), ["thd.raw"])
    output, thd_transistors = transistor_tone(tone["thd.raw"])
    difference = 100 * (result["thd_model_pct"] / thd_transistors - 1)
    result.update({"thd_output_mv": output * 1e3, "thd_pct": thd_transistors,
                   "thd_difference_pct": difference, "thd_error_pct": abs(difference)})

    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, raw.RawFileError, measure.MeasureError) as error:
        sys.exit(f"model bench: {error}")
