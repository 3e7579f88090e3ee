# ----------------------------------------------------------------------------
# measure.py  harmonics, noise, -3 dB point and worst case
# ----------------------------------------------------------------------------

import re

import numpy as np


FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class MeasureError(ValueError):
    pass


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


def inside(values, sweep):
    """Which values lie within a sweep's range, allowing for the rounding of
    its points as ngspice writes them."""
    values = np.asarray(values, dtype=float)
    return (values >= sweep[0] * (1 - 1e-9)) & (values <= sweep[-1] * (1 + 1e-9))


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def harmonics(time, signal, frequency, periods=2, count=10):
    """Peak amplitudes of the tone and its harmonics 2 to count, taken over
    the last whole periods of a transient."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-12 * span:
        raise MeasureError(f"the record spans {time[-1] - time[0]:.4g} s, less than {periods} periods")

    # A uniform grid over whole periods puts every harmonic on its own line.
    samples = 64 * count * periods
    grid = start + span * np.arange(samples) / samples
    spectrum = 2 * np.fft.rfft(np.interp(grid, time, signal)) / samples
    return np.abs(spectrum[periods * np.arange(1, count + 1)])


def thd_pct(amplitudes):
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise MeasureError("no fundamental")
    return 100 * np.sqrt(np.sum(np.square(amplitudes[1:]))) / fundamental


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_rms(frequency, density, low, high):
    """RMS of a noise density in V/sqrt(Hz) integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not np.all(inside([low, high], frequency)):
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the sweep "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    # The band edges are added by interpolation on the log-frequency scale on
    # which .noise sweeps.
    between = (frequency > low) & (frequency < high)
    edges = np.interp(np.log([low, high]), np.log(frequency), np.square(density))
    points = np.concatenate(([low], frequency[between], [high]))
    power = np.concatenate(([edges[0]], np.square(density[between]), [edges[1]]))
    return np.sqrt(np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2))


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def f3db(frequency, gain_db, reference_hz=1.0):
    """First frequency above reference_hz where the gain falls 3 dB below its
    value at reference_hz."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if not inside(reference_hz, frequency):
        raise MeasureError(f"the reference {reference_hz:g} Hz is outside the sweep")

    level = np.interp(np.log(reference_hz), np.log(frequency), gain_db) - 3
    above = np.flatnonzero(frequency > reference_hz)
    for index in above:
        if gain_db[index - 1] >= level > gain_db[index]:
            share = (gain_db[index - 1] - level) / (gain_db[index - 1] - gain_db[index])
            start, stop = np.log(frequency[index - 1]), np.log(frequency[index])
            return float(np.exp(start + share * (stop - start)))
    raise MeasureError("the gain never falls 3 dB below its reference")


# ----------------------------------------------------------------------------
# Corners and ranges
# ----------------------------------------------------------------------------

def worst(values):
    """The value of greatest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick from")
    return max(values, key=abs)
