# ----------------------------------------------------------------------------
# filter.py  two-integrator Gm-C loop, small and large signal
# ----------------------------------------------------------------------------
# Voltages are differential. A current is the one that an OTA drives into its
# positive output, and a capacitance is the differential one, half the
# capacitance of one side to ground plus what lies across the two sides.

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import least_squares

from . import measure


class OutsideFit(measure.MeasureError):
    pass


def within(values, span, what):
    """Refuse a value outside the span that a fit was made over."""
    values = np.asarray(values, dtype=float)
    low, high = span
    if np.any(values < low - 1e-9 * abs(low)) or np.any(values > high + 1e-9 * abs(high)):
        raise OutsideFit(f"{what} outside the fitted {low:g} to {high:g}")
    return values


# ----------------------------------------------------------------------------
# OTA transconductance
# ----------------------------------------------------------------------------

@dataclass
class Ota:
    """Transconductance from one input pair, Gm(s) = Gm (s + wz) / (s + wb)
    exp(-s T) / (1 + s / wp). Below a few hertz the bulks' network of
    dividers, pseudo-resistors and well junctions moves the dividers' share
    from its mid-band value by wz / wb, and above a few hundred hertz the
    mirrors' pole wp and the delay T of the poles beyond it take over."""
    gm: float
    zero_hz: float
    bulk_hz: float
    pole_hz: float
    delay_s: float
    span: tuple

    def transconductance(self, frequency):
        frequency = within(frequency, self.span, "frequency")
        s = 2j * np.pi * frequency
        shelf = (s + 2 * np.pi * self.zero_hz) / (s + 2 * np.pi * self.bulk_hz)
        return self.gm * shelf * np.exp(-s * self.delay_s) / (1 + s / (2 * np.pi * self.pole_hz))


def measured_in(frequency, values, span, what):
    """The measured points inside a fit's span, at least ten of them."""
    frequency = np.asarray(frequency, dtype=float)
    taken = measure.inside(frequency, span)
    if np.count_nonzero(taken) < 10:
        raise measure.MeasureError(f"fewer than ten measured points in the span of the {what} fit")
    return frequency[taken], np.asarray(values)[taken]


def solve(build, residual, start, what):
    """Least-squares parameters, the fitted object and its worst residual."""
    solution = least_squares(residual, start)
    if not solution.success:
        raise measure.MeasureError(f"the {what} fit did not converge: {solution.message}")
    return build(solution.x), float(np.max(np.abs(residual(solution.x))))


def fit_ota(frequency, gm, span):
    """Least-squares fit of Ota to a measured transconductance, relative
    error, over the span."""
    frequency, gm = measured_in(frequency, gm, span, "OTA")

    def build(p):
        return Ota(np.exp(p[0]), np.exp(p[1]), np.exp(p[2]), np.exp(p[3]), p[4] * 1e-6, span)

    def residual(p):
        error = build(p).transconductance(frequency) / gm - 1
        return np.concatenate([error.real, error.imag])

    middle = np.abs(gm[np.argmin(np.abs(frequency - np.sqrt(span[0] * span[1])))])
    start = [np.log(middle), np.log(0.01), np.log(0.02), np.log(span[1]), 1.0]
    return solve(build, residual, start, "OTA")


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

@dataclass
class Integrators:
    """The loop of one range, X (sC1 + G1) = Gm1 IN - Gm1' OUT and
    OUT (sC2 + G2) = Gm2 X - Gm2' OUT, where Gm1 and Gm2 come from each
    OTA's first input and Gm1' and Gm2' from its second."""
    gm1: Ota
    gm1_out: Ota
    gm2: Ota
    gm2_out: Ota
    c1: float
    g1: float
    c2: float
    g2: float

    def terms(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        node1 = s * self.c1 + self.g1
        node2 = s * self.c2 + self.g2 + self.gm2_out.transconductance(frequency)
        denominator = node1 * node2 + self.gm1_out.transconductance(frequency) * self.gm2.transconductance(frequency)
        return node1, denominator


def response(frequency, loop):
    """OUT over IN."""
    _, denominator = loop.terms(frequency)
    return loop.gm1.transconductance(frequency) * loop.gm2.transconductance(frequency) / denominator


def noise_gains(frequency, loop):
    """OUT over a noise voltage at OTA1's first input and at OTA2's."""
    node1, denominator = loop.terms(frequency)
    gm2 = loop.gm2.transconductance(frequency)
    return loop.gm1.transconductance(frequency) * gm2 / denominator, gm2 * node1 / denominator


def natural(loop):
    """w0 and Q of the denominator C1 C2 s^2 + (C1 (G2 + Gm2') + C2 G1) s +
    G1 (G2 + Gm2') + Gm1' Gm2, with the mid-band transconductances. Without
    loss and with equal OTAs, w0 = Gm / sqrt(C1 C2) and Q = sqrt(C2 / C1)."""
    output_loss = loop.g2 + loop.gm2_out.gm
    w0 = np.sqrt((loop.g1 * output_loss + loop.gm1_out.gm * loop.gm2.gm) / (loop.c1 * loop.c2))
    return float(w0), float(w0 * loop.c1 * loop.c2 / (loop.c1 * output_loss + loop.c2 * loop.g1))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

@dataclass
class Noise:
    """Input-referred noise density of an OTA, S(f) = S_thermal +
    S_flicker (1 Hz / f)^alpha, in V^2/Hz."""
    thermal: float
    flicker: float
    exponent: float
    span: tuple

    def thermal_density(self, frequency):
        frequency = within(frequency, self.span, "frequency")
        return np.full(frequency.shape, self.thermal)

    def flicker_density(self, frequency):
        frequency = within(frequency, self.span, "frequency")
        return self.flicker / frequency**self.exponent

    def density(self, frequency):
        return self.thermal_density(frequency) + self.flicker_density(frequency)


def fit_noise(frequency, density, span):
    """Least-squares fit of Noise to a measured input-referred density in
    V/sqrt(Hz), in log terms, over the span."""
    frequency, density = measured_in(frequency, density, span, "noise")
    power = np.square(np.real(density))

    def build(p):
        return Noise(np.exp(p[0]), np.exp(p[1]), p[2], span)

    def residual(p):
        return np.log(build(p).density(frequency) / power)

    return solve(build, residual, [np.log(power[-1]), np.log(power[0]), 1.0], "noise")


def output_noise(frequency, loop, noise1, noise2):
    """Output noise density in V^2/Hz of each OTA's thermal and flicker
    noise, through the loop's noise gains."""
    gain1, gain2 = (np.abs(gain)**2 for gain in noise_gains(frequency, loop))
    return {"ota1 thermal": gain1 * noise1.thermal_density(frequency),
            "ota1 flicker": gain1 * noise1.flicker_density(frequency),
            "ota2 thermal": gain2 * noise2.thermal_density(frequency),
            "ota2 flicker": gain2 * noise2.flicker_density(frequency)}


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------

@dataclass
class Transfer:
    """An OTA output current as a polynomial in the differential bulk voltage
    vb and the output's differential and common-mode voltages vd and vc (vc
    from VCM), fitted where the three were swept."""
    coefficients: np.ndarray  # [j, k, l] of the term vb**j vd**k vc**l, A / V**(j + k + l)
    spans: tuple              # (least, greatest) of vb, vd and vc, where the fit holds

    def powers(self, vb, vd, vc):
        return [within(v, span, name)[np.newaxis]
                ** np.arange(order).reshape((order,) + (1,) * np.ndim(v))
                for v, span, order, name in zip(np.broadcast_arrays(vb, vd, vc), self.spans,
                                                self.coefficients.shape, ("vb", "vd", "vc"))]

    def current(self, vb, vd, vc):
        return self.evaluate(self.powers(vb, vd, vc))

    def evaluate(self, powers):
        """The current from the powers of vb, vd and vc that powers() gives."""
        bulk, output, common = powers
        shape = bulk.shape[1:]
        bulk, output, common = (p.reshape(len(p), -1) for p in (bulk, output, common))
        terms = np.tensordot(self.coefficients, common, axes=([2], [0]))
        terms = np.sum(terms * output[np.newaxis], axis=1)
        return np.sum(terms * bulk, axis=0).reshape(shape)

    def part(self, pair):
        """The linear terms with either the pair's own nonlinear terms (vb
        alone, or with vc) or every other nonlinear one."""
        j, k, l = np.indices(self.coefficients.shape)
        linear = j + k + l <= 1
        own = (k == 0) & (j >= 2)
        return replace(self, coefficients=np.where(linear | (own if pair else ~own),
                                                   self.coefficients, 0.0))


def fit_transfer(vb, vd, vc, current, orders=(5, 11, 5)):
    """Least-squares fit of every term vb**j vd**k vc**l with j and l up to
    their orders and j + k + l up to the order of vd."""
    variables = [np.ravel(v) for v in (vb, vd, vc)]
    powers = [(j, k, l) for j in range(orders[0] + 1) for l in range(orders[2] + 1)
              for k in range(orders[1] + 1 - j - l)]

    # Each variable is scaled to its largest magnitude, so that the fit is
    # well conditioned.
    scales = [float(np.max(np.abs(v))) for v in variables]
    scaled = [v / scale for v, scale in zip(variables, scales)]
    columns = np.stack([scaled[0]**j * scaled[1]**k * scaled[2]**l for j, k, l in powers], axis=1)
    solution, *_ = np.linalg.lstsq(columns, np.ravel(current), rcond=None)
    coefficients = np.zeros([order + 1 for order in orders])
    for (j, k, l), a in zip(powers, solution):
        coefficients[j, k, l] = a / (scales[0]**j * scales[1]**k * scales[2]**l)
    spans = tuple((float(np.min(v)), float(np.max(v))) for v in variables)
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

    def part(self, pair):
        return replace(self, differential=self.differential.part(pair))


def rest(common):
    """Output common mode, from VCM, at which the OTA's common-mode current
    is zero with no signal."""
    levels = np.linspace(*common.spans[2], 801)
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

    # Both OTAs in one evaluation, OTA1 in the first half of each array
    if loop.common.spans != loop.differential.spans:
        raise measure.MeasureError("the differential and common-mode fits have different spans")
    runs = len(amplitude)

    def slope(t, state):
        x, x_cm, out, out_cm = state
        source = amplitude * np.sin(2 * np.pi * frequency * t)
        powers = loop.differential.powers(loop.divider * np.concatenate([source - out, x - out]),
                                          np.concatenate([x, out]), np.concatenate([x_cm, out_cm]))
        differential = loop.differential.evaluate(powers)
        common = loop.common.evaluate(powers)
        return np.array([differential[:runs] / loop.c1, common[:runs] / loop.c1_side,
                         differential[runs:] / loop.c2, common[runs:] / loop.c2_side])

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
    """Output peak, THD in percent and HD3 in percent, for each input peak."""
    time, trace = tone(loop, amplitude, frequency)
    results = [measure.harmonics(time, trace[:, index], frequency)
               for index in range(trace.shape[1])]
    return (np.array([lines[0] for lines in results]),
            np.array([measure.thd_pct(lines) for lines in results]),
            np.array([100 * lines[2] / lines[0] for lines in results]))


def amplitude_at(loop, frequency, thd_pct=1.0):
    """Input and output peak at which the THD reaches thd_pct, and False; or
    the largest input and output peak tried that the fit still holds, where
    the THD stays below thd_pct up to there, and True."""
    inputs, outputs, thd = [], [], []
    left = False
    for chunk in np.array_split(np.geomspace(0.02, 2.0, 41), 10):

        # A chunk in which one amplitude leaves the fit is run one by one.
        try:
            runs = [(chunk, *distortion(loop, chunk, frequency)[:2])]
        except OutsideFit:
            runs = []
            for peak in chunk:
                try:
                    runs.append(([peak], *distortion(loop, [peak], frequency)[:2]))
                except OutsideFit:
                    left = True
                    break
        for peaks, output, distorted in runs:
            inputs.extend(peaks)
            outputs.extend(output)
            thd.extend(distorted)
        if left or (thd and max(thd) >= thd_pct):
            break

    if not outputs:
        raise measure.MeasureError("the fit does not hold at the smallest amplitude")
    over = np.flatnonzero(np.array(thd) >= thd_pct)
    if len(over) == 0:
        return float(inputs[-1]), float(outputs[-1]), True
    index = over[0]
    if index == 0:
        raise measure.MeasureError("the THD exceeds the limit at the smallest amplitude")

    # Log-log interpolation between the last point below and the first above
    share = ((np.log(thd_pct) - np.log(thd[index - 1]))
             / (np.log(thd[index]) - np.log(thd[index - 1])))

    def between(values):
        low, high = np.log(values[index - 1]), np.log(values[index])
        return float(np.exp(low + share * (high - low)))

    return between(inputs), between(outputs), False


def third_harmonic(loop, amplitude, frequency):
    """Weakly nonlinear HD3 in percent, for a loop whose OTAs carry the
    current G vb - go vd + a3 vb^3. The linear solution sets the bulks at
    the tone, vb1 = d IN (1 - H) and vb2 = d IN H (sC2 + go) / (G d), where
    H = (G d)^2 / D and D = (sC1 + go) (sC2 + go + G d) + (G d)^2. The
    currents a3 vb^3 / 4 at three times the frequency reach OUT through
    G d / D from X and through (sC1 + go) / D from OUT."""
    differential = loop.differential.coefficients
    cubic = differential[3, 0, 0]
    loop_gm = differential[1, 0, 0] * loop.divider
    output_conductance = -differential[0, 1, 0]

    def nodes(f):
        s = 2j * np.pi * f
        node1 = s * loop.c1 + output_conductance
        node2 = s * loop.c2 + output_conductance + loop_gm
        return node1, node2, node1 * node2 + loop_gm**2

    node1, node2, denominator = nodes(frequency)
    through = loop_gm**2 / denominator
    bulk1 = loop.divider * amplitude * (1 - through)
    bulk2 = loop.divider * amplitude * through * (node2 - loop_gm) / loop_gm

    node1, _, denominator = nodes(3 * frequency)
    harmonic = cubic / 4 * (loop_gm / denominator * bulk1**3 + node1 / denominator * bulk2**3)
    return float(100 * abs(harmonic) / (abs(through) * amplitude))
