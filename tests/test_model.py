# ----------------------------------------------------------------------------
# test_model.py  model equations and fits against known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import filter, measure

GM = 30e-9
C2 = 10e-12
C1 = 2 * C2


def ideal_ota():
    frequency = np.geomspace(1e-7, 1e6, 27)
    return filter.Ota(frequency, np.full(len(frequency), GM, dtype=complex))


def linear_loop(cubic=0.0):
    """OTA with a current gm vb - go vd + cubic vd**3 and a common-mode
    conductance, as fitted polynomials."""
    differential = np.zeros((4, 10, 5))
    differential[1, 0, 0] = GM / 0.5
    differential[0, 1, 0] = -1e-9
    differential[0, 3, 0] = cubic
    common = np.zeros((4, 10, 5))
    common[0, 0, 1] = -100e-9
    spans = (0.1, 0.6, 0.05)
    return filter.Loop(filter.Transfer(differential, spans), filter.Transfer(common, spans),
                       divider=0.5, c1=C1, c2=C2, c1_side=2 * C1, c2_side=2 * C2)


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def test_butterworth_cutoff_at_w0():
    frequency = np.geomspace(0.1, 1e4, 2001)
    gain_db = 20 * np.log10(np.abs(filter.response(frequency, ideal_ota(), C1, 0, C2, 0)))
    w0 = GM / np.sqrt(C1 * C2)
    assert measure.f3db(frequency, gain_db) == pytest.approx(w0 / (2 * np.pi), rel=0.002)


def test_lossy_nodes_lower_the_dc_gain():
    g1, g2 = 5e-9, 8e-9
    gain = filter.response([1e-6], ideal_ota(), C1, g1, C2, g2)[0]
    assert abs(gain) == pytest.approx(GM**2 / (g1 * (g2 + GM) + GM**2), rel=1e-6)


def test_transconductance_between_measured_points():
    frequency = np.geomspace(1, 1000, 31)
    measured = GM * (1 + 1j * frequency / 100)
    ota = filter.Ota(frequency, measured)
    assert np.allclose(ota.transconductance(frequency), measured)
    between = np.sqrt(frequency[10] * frequency[11])
    expected = GM * (1 + 1j * (frequency[10] + frequency[11]) / 200)
    assert ota.transconductance([between])[0] == pytest.approx(expected, rel=1e-9)


def test_transconductance_outside_its_sweep_fails():
    frequency = np.geomspace(1, 1000, 31)
    ota = filter.Ota(frequency, np.full(len(frequency), GM, dtype=complex))
    with pytest.raises(measure.MeasureError):
        ota.transconductance([0.5])


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------

def test_polynomial_fit_recovers_its_terms():
    vb, vd, vc = np.meshgrid(np.linspace(-0.04, 0.04, 9), np.linspace(-0.3, 0.3, 25),
                             np.linspace(-0.04, 0.04, 5), indexing="ij")
    current = 70e-9 * vb - 1.2e-9 * vd - 1e-8 * vd**3 + 1e-7 * vb * vd**2 + 2e-8 * vc * vd
    transfer = filter.fit_transfer(vb, vd, vc, current)
    assert transfer.coefficients[1, 0, 0] == pytest.approx(70e-9, rel=1e-6)
    assert transfer.coefficients[0, 3, 0] == pytest.approx(-1e-8, rel=1e-6)
    assert transfer.coefficients[1, 2, 0] == pytest.approx(1e-7, rel=1e-6)
    assert transfer.coefficients[0, 1, 1] == pytest.approx(2e-8, rel=1e-6)
    assert np.allclose(transfer.current(vb, vd, vc), current, atol=1e-15)


def test_linear_loop_has_no_distortion_and_the_small_signal_gain():
    loop = linear_loop()
    outputs, thd = filter.distortion(loop, [0.1], 60)
    ota = ideal_ota()
    expected = abs(filter.response([60], ota, C1, 1e-9, C2, 1e-9)[0]) * 0.1
    assert outputs[0] == pytest.approx(expected, rel=0.002)
    assert thd[0] < 1e-3


def test_cubic_output_term_gives_third_harmonic_growing_as_the_square():
    loop = linear_loop(cubic=2e-8)
    outputs, thd = filter.distortion(loop, [0.05, 0.1], 60)
    assert thd[1] / thd[0] == pytest.approx(4 * (outputs[1] / outputs[0] / 2) ** 2, rel=0.05)


def test_one_percent_amplitude_lies_between_its_neighbours():
    loop = linear_loop(cubic=2e-8)
    peak, capped = filter.amplitude_at(loop, 60)
    assert not capped
    outputs, thd = filter.distortion(loop, [peak * 0.98 / 0.985, peak * 1.02 / 0.985], 60)
    assert thd[0] < 1.0 < thd[1]


def test_rest_common_mode_is_the_zero_of_the_current():
    common = np.zeros((4, 10, 5))
    common[0, 0, 0] = 1e-9
    common[0, 0, 1] = -100e-9
    transfer = filter.Transfer(common, (0.1, 0.6, 0.05))
    assert filter.rest(transfer) == pytest.approx(0.01, rel=1e-6)
