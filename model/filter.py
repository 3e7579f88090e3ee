# ----------------------------------------------------------------------------
# filter.py  two-integrator Gm-C loop, small and large signal
# ----------------------------------------------------------------------------
# Voltages are differential. A current is the one that an OTA drives into its
# positive output, and a capacitance is the differential one, half the
# capacitance of one side to ground plus what lies across the two sides.

from dataclasses import dataclass

import numpy as np

from . import measure


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

@dataclass
class Ota:
    """Transconductance from the inputs as measured over frequency. Below a
    few hertz it follows the bulks' network of dividers, pseudo-resistors and
    well junctions, and above a few hundred hertz the mirrors' pole."""
    frequency: np.ndarray
    gm: np.ndarray

    def transconductance(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if not np.all(measure.inside(frequency, self.frequency)):
            raise measure.MeasureError("the transconductance was not measured at every frequency asked for")
        position = np.log(frequency)
        scale = np.log(self.frequency)
        return np.interp(position, scale, self.gm.real) + 1j * np.interp(position, scale, self.gm.imag)


def response(frequency, ota, c1, g1, c2, g2):
    """OUT over IN, from X (sC1 + G1) = Gm (IN - OUT) and
    OUT (sC2 + G2) = Gm (X - OUT)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gm = ota.transconductance(frequency)
    return gm**2 / ((s * c1 + g1) * (s * c2 + g2 + gm) + gm**2)


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------

@dataclass
class Transfer:
    """An OTA output current as a polynomial in the differential bulk voltage
    vb and the output's differential and common-mode voltages vd and vc (vc
    from VCM), fitted where the three were swept."""
    coefficients: np.ndarray  # [j, k, l] of the term vb**j vd**k vc**l, A / V**(j + k + l)
    spans: tuple              # the fit holds for |vb|, |vd| and |vc| up to these

    def current(self, vb, vd, vc):
        powers = [np.clip(v, -span, span)[np.newaxis]
                  ** np.arange(order).reshape((order,) + (1,) * np.ndim(v))
                  for v, span, order in zip(np.broadcast_arrays(vb, vd, vc), self.spans,
                                            self.coefficients.shape)]
        return np.einsum("jkl,j...,k...,l...->...", self.coefficients, *powers)


def fit_transfer(vb, vd, vc, current, orders=(3, 9, 3)):
    """Least-squares fit of every term vb**j vd**k vc**l with j and l up to
    their orders and j + k + l up to the order of vd."""
    variables = [np.ravel(v) for v in (vb, vd, vc)]
    powers = [(j, k, l) for j in range(orders[0] + 1) for l in range(orders[2] + 1)
              for k in range(orders[1] + 1 - j - l)]

    # Each variable is scaled to its span, so that the fit is well conditioned.
    spans = tuple(float(np.max(np.abs(v))) for v in variables)
    scaled = [v / span for v, span in zip(variables, spans)]
    columns = np.stack([scaled[0]**j * scaled[1]**k * scaled[2]**l for j, k, l in powers], axis=1)
    solution, *_ = np.linalg.lstsq(columns, np.ravel(current), rcond=None)
    coefficients = np.zeros([order + 1 for order in orders])
    for (j, k, l), a in zip(powers, solution):
        coefficients[j, k, l] = a / (spans[0]**j * spans[1]**k * spans[2]**l)
    return Transfer(coefficients, spans)


@dataclass
class Loop:
    """What the large-signal loop needs: the OTA's differential and
    common-mode output currents, the input dividers' share that reaches the
    bulks, and each node's differential and per-side capacitance."""
    differential: Transfer
    common: Transfer
    divider: float
    c1: float
    c2: float
    c1_side: float
    c2_side: float


def rest(common):
    """Output common mode, from VCM, at which the OTA's common-mode current
    is zero with no signal."""
    span = common.spans[2]
    levels = np.linspace(-span, span, 801)
    currents = common.current(0, 0, levels)
    crossings = np.flatnonzero(np.diff(np.sign(currents)))
    if len(crossings) == 0:
        raise measure.MeasureError("the common-mode current has no zero in the swept range")
    index = crossings[0]
    return float(levels[index] - currents[index] * (levels[index + 1] - levels[index])
                 / (currents[index + 1] - currents[index]))


def tone(loop, amplitude, frequency, periods=8, steps=400):
    """Differential OUT against time for a sine of the given peak at IN, one
    run per amplitude. X and OUT each have a differential and a common-mode
    state, because the common-mode loop follows the swing only in part."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    step = 1 / (frequency * steps)
    time = np.arange(periods * steps + 1) * step

    def slope(t, state):
        x, x_cm, out, out_cm = state
        source = amplitude * np.sin(2 * np.pi * frequency * t)
        bulk1 = loop.divider * (source - out)
        bulk2 = loop.divider * (x - out)
        return np.array([
            loop.differential.current(bulk1, x, x_cm) / loop.c1,
            loop.common.current(bulk1, x, x_cm) / loop.c1_side,
            loop.differential.current(bulk2, out, out_cm) / loop.c2,
            loop.common.current(bulk2, out, out_cm) / loop.c2_side,
        ])

    # Classical Runge-Kutta from rest at VCM
    state = np.zeros((4, len(amplitude)))
    trace = np.empty((len(time), len(amplitude)))
    trace[0] = state[2]
    for index, t in enumerate(time[:-1]):
        k1 = slope(t, state)
        k2 = slope(t + step / 2, state + step / 2 * k1)
        k3 = slope(t + step / 2, state + step / 2 * k2)
        k4 = slope(t + step, state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        trace[index + 1] = state[2]
    return time, trace


def distortion(loop, amplitude, frequency):
    """Output peak and THD in percent, for each input peak."""
    time, trace = tone(loop, amplitude, frequency)
    results = [measure.harmonics(time, trace[:, index], frequency)
               for index in range(trace.shape[1])]
    return (np.array([lines[0] for lines in results]),
            np.array([measure.thd_pct(lines) for lines in results]))


def amplitude_at(loop, frequency, thd_pct=1.0):
    """Output peak at which the THD reaches thd_pct, and False; or the output
    span of the fit, where the THD stays below it up to there, and True."""
    span = loop.differential.spans[1]
    inputs = np.geomspace(0.02, 2 * span, 24)
    outputs, thd = distortion(loop, inputs, frequency)
    over = np.flatnonzero((thd >= thd_pct) & (outputs <= span))
    if len(over) == 0:
        return span, True
    index = over[0]
    if index == 0:
        raise measure.MeasureError("the THD exceeds the limit at the smallest amplitude")

    # Log-log interpolation between the last point below and the first above
    share = ((np.log(thd_pct) - np.log(thd[index - 1]))
             / (np.log(thd[index]) - np.log(thd[index - 1])))
    low, high = np.log(outputs[index - 1]), np.log(outputs[index])
    return float(np.exp(low + share * (high - low))), False
