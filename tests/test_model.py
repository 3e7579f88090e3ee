# ----------------------------------------------------------------------------
# test_model.py  model equations and fits against known answers
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import filter, measure, raw

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
LOOPS = tomllib.loads((CASES / "model_loops.toml").read_text())
BOLTZMANN = 1.380649e-23
SPAN = (1e-3, 1e5)


def ideal(gm):
    return filter.Ota(gm, 1.0, 1.0, 1e15, 0.0, SPAN)


def integrators(case):
    if "gm" in case:
        gm1 = gm1_out = gm2 = gm2_out = case["gm"]
    else:
        gm1, gm1_out, gm2, gm2_out = (case[key] for key in ("gm1", "gm1_out", "gm2", "gm2_out"))
    return filter.Integrators(ideal(gm1), ideal(gm1_out), ideal(gm2), ideal(gm2_out),
                              case["c1"], case.get("g1", 0.0), case["c2"], case.get("g2", 0.0))


def large_loop(case, cubic=0.0, cubic_out=0.0):
    """Both OTAs with the current bulk_gm vb - go vd + cubic vb^3 +
    cubic_out vd^3, and a common-mode conductance."""
    differential = np.zeros((6, 12, 6))
    differential[1, 0, 0] = case["bulk_gm"]
    differential[0, 1, 0] = -case["go"]
    differential[3, 0, 0] = cubic
    differential[0, 3, 0] = cubic_out
    common = np.zeros((6, 12, 6))
    common[0, 0, 1] = -100e-9
    spans = ((-0.2, 0.2), (-0.6, 0.6), (-0.05, 0.05))
    return filter.Loop(filter.Transfer(differential, spans), filter.Transfer(common, spans),
                       divider=case["divider"], c1=case["c1"], c2=case["c2"],
                       c1_side=2 * case["c1"], c2_side=2 * case["c2"])


# ----------------------------------------------------------------------------
# Transconductance fit
# ----------------------------------------------------------------------------

def test_ota_fit_recovers_its_parameters():
    frequency = np.geomspace(0.01, 3000, 121)
    known = filter.Ota(43.7e-9, 0.024, 0.035, 5100.0, 5.9e-6, (0.01, 3000))
    fitted, error = filter.fit_ota(frequency, known.transconductance(frequency), (0.01, 3000))
    assert error < 1e-6
    for name in ("gm", "zero_hz", "bulk_hz", "pole_hz", "delay_s"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=1e-4)


def test_transconductance_outside_its_fit_fails():
    ota = filter.Ota(30e-9, 1.0, 1.0, 1e4, 0.0, (1, 1000))
    with pytest.raises(filter.OutsideFit):
        ota.transconductance([0.5])


# ----------------------------------------------------------------------------
# Loop equations
# ----------------------------------------------------------------------------

def test_natural_frequency_and_q_of_a_known_loop():
    case = LOOPS["butterworth"]
    w0, q = filter.natural(integrators(case))
    assert w0 == pytest.approx(case["gm"] / np.sqrt(case["c1"] * case["c2"]), rel=0.01)
    assert q == pytest.approx(np.sqrt(case["c2"] / case["c1"]), rel=0.01)


def test_response_at_w0_has_q_for_gain_and_lags_a_quarter_period():
    loop = integrators(LOOPS["butterworth"])
    w0, q = filter.natural(loop)
    gain = filter.response([w0 / (2 * np.pi)], loop)[0]
    assert abs(gain) == pytest.approx(q, rel=0.01)
    assert np.angle(gain, deg=True) == pytest.approx(-90, abs=0.5)


def test_butterworth_cutoff_at_w0():
    loop = integrators(LOOPS["butterworth"])
    frequency = np.geomspace(0.1, 1e4, 2001)
    gain_db = 20 * np.log10(np.abs(filter.response(frequency, loop)))
    w0, _ = filter.natural(loop)
    assert measure.f3db(frequency, gain_db) == pytest.approx(w0 / (2 * np.pi), rel=0.002)


def test_lossy_w0_and_q_against_the_roots_of_the_denominator():
    case = LOOPS["lossy"]
    loop = integrators(case)
    output_loss = case["g2"] + case["gm2_out"]
    roots = np.roots([case["c1"] * case["c2"], case["c1"] * output_loss + case["c2"] * case["g1"],
                      case["g1"] * output_loss + case["gm1_out"] * case["gm2"]])
    w0, q = filter.natural(loop)
    assert w0 == pytest.approx(abs(roots[0]), rel=1e-6)
    assert q == pytest.approx(abs(roots[0]) / (-2 * roots[0].real), rel=1e-6)


def test_lossy_dc_gain():
    case = LOOPS["lossy"]
    gain = filter.response([1e-2], integrators(case))[0]
    expected = case["gm1"] * case["gm2"] / (case["g1"] * (case["g2"] + case["gm2_out"])
                                            + case["gm1_out"] * case["gm2"])
    assert abs(gain) == pytest.approx(expected, rel=1e-4)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_fit_recovers_thermal_and_flicker():
    frequency = np.geomspace(1, 1000, 61)
    known = filter.Noise(7.7e-6**2, 31.7e-6**2, 1.17, (1, 1000))
    fitted, error = filter.fit_noise(frequency, np.sqrt(known.density(frequency)), (1, 1000))
    assert error < 1e-6
    assert fitted.thermal == pytest.approx(known.thermal, rel=1e-4)
    assert fitted.flicker == pytest.approx(known.flicker, rel=1e-4)
    assert fitted.exponent == pytest.approx(known.exponent, rel=1e-4)


def test_noise_gains_against_ngspice(tmp_path):
    shutil.copy(CASES / "gmc_noise.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "gmc_noise.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = raw.read(tmp_path / "gmc_noise.raw")
    frequency = raw.scale(vectors)
    simulated = np.real(raw.vector(vectors, "onoise_spectrum"))

    thermal = 4 * BOLTZMANN * 300.15
    noises = [filter.Noise(thermal * resistance, 0.0, 1.0, (1, 1000)) for resistance in (1e6, 2e6)]
    parts = filter.output_noise(frequency, integrators(LOOPS["lossy"]), *noises)
    modelled = np.sqrt(sum(parts.values()))
    assert np.allclose(modelled, simulated, rtol=0.01)
    assert parts["ota2 thermal"][-1] > parts["ota1 thermal"][-1]


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------

def test_polynomial_fit_recovers_its_terms():
    vb, vd, vc = np.meshgrid(np.linspace(-0.06, 0.06, 13), np.linspace(-0.3, 0.3, 25),
                             np.linspace(-0.08, 0.04, 7), indexing="ij")
    current = 70e-9 * vb - 1.2e-9 * vd - 1e-8 * vd**3 + 1e-7 * vb * vd**2 + 2e-8 * vc * vd
    transfer = filter.fit_transfer(vb, vd, vc, current)
    assert transfer.coefficients[1, 0, 0] == pytest.approx(70e-9, rel=1e-6)
    assert transfer.coefficients[0, 3, 0] == pytest.approx(-1e-8, rel=1e-6)
    assert transfer.coefficients[1, 2, 0] == pytest.approx(1e-7, rel=1e-6)
    assert transfer.coefficients[0, 1, 1] == pytest.approx(2e-8, rel=1e-6)
    assert transfer.spans[2] == pytest.approx((-0.08, 0.04))
    assert np.allclose(transfer.current(vb, vd, vc), current, atol=1e-15)


def test_polynomial_outside_its_fit_fails():
    vb, vd, vc = np.meshgrid(np.linspace(-0.04, 0.04, 9), np.linspace(-0.3, 0.3, 25),
                             np.linspace(-0.04, 0.04, 5), indexing="ij")
    transfer = filter.fit_transfer(vb, vd, vc, 70e-9 * vb)
    transfer.current(0.04, 0.3, -0.04)
    with pytest.raises(filter.OutsideFit, match="vb"):
        transfer.current(0.041, 0, 0)
    with pytest.raises(filter.OutsideFit, match="vc"):
        transfer.current(0, 0, -0.05)


def test_linear_loop_has_no_distortion_and_the_small_signal_gain():
    case = LOOPS["cubic_pair"]
    outputs, thd, _ = filter.distortion(large_loop(case), [0.1], case["frequency"])
    loop_gm, go = case["bulk_gm"] * case["divider"], case["go"]
    small = filter.Integrators(ideal(loop_gm), ideal(loop_gm), ideal(loop_gm), ideal(loop_gm),
                               case["c1"], go, case["c2"], go)
    expected = abs(filter.response([case["frequency"]], small)[0]) * 0.1
    assert outputs[0] == pytest.approx(expected, rel=0.002)
    assert thd[0] < 1e-3


def test_pair_cubic_term_gives_its_analytic_third_harmonic():
    case = LOOPS["cubic_pair"]
    loop = large_loop(case, cubic=case["cubic"])
    _, _, hd3 = filter.distortion(loop, [case["amplitude"]], case["frequency"])
    expected = filter.third_harmonic(loop, case["amplitude"], case["frequency"])
    assert hd3[0] == pytest.approx(expected, rel=0.05)


def test_pair_and_output_parts_split_the_terms():
    case = LOOPS["cubic_pair"]
    loop = large_loop(case, cubic=case["cubic"], cubic_out=2e-8)
    pair = loop.part(pair=True).differential.coefficients
    output = loop.part(pair=False).differential.coefficients
    assert pair[3, 0, 0] == case["cubic"] and pair[0, 3, 0] == 0
    assert output[3, 0, 0] == 0 and output[0, 3, 0] == 2e-8
    assert pair[1, 0, 0] == output[1, 0, 0] == case["bulk_gm"]


def test_one_percent_amplitude_is_the_output_peak_of_a_lossy_loop():
    case = LOOPS["heavy_loss"]
    loop = large_loop(case, cubic_out=case["cubic_out"])
    peak_in, peak_out, capped = filter.amplitude_at(loop, case["frequency"])
    assert not capped
    assert peak_out < 0.5 * peak_in
    outputs, thd, _ = filter.distortion(loop, [peak_in], case["frequency"])
    assert peak_out == pytest.approx(outputs[0], rel=0.01)
    assert thd[0] == pytest.approx(1.0, rel=0.03)


def test_one_percent_amplitude_where_the_fit_ends_first_is_capped():
    case = LOOPS["cubic_pair"]
    loop = large_loop(case)
    peak_in, peak_out, capped = filter.amplitude_at(loop, case["frequency"])
    assert capped
    with pytest.raises(filter.OutsideFit):
        filter.distortion(loop, [peak_in * 1.2], case["frequency"])


def test_lossy_loop_test_fails_on_input_peaks(tmp_path):
    """A copy of the model whose 1% amplitude interpolates the input peaks
    must fail the lossy-loop test."""
    root = Path(__file__).parent.parent
    shutil.copytree(root / "model", tmp_path / "model")
    shutil.copytree(root / "tests", tmp_path / "tests")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "input_peaks.patch")],
                   cwd=tmp_path, check=True)
    test = "tests/test_model.py::test_one_percent_amplitude_is_the_output_peak_of_a_lossy_loop"
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout


def test_rest_common_mode_is_the_zero_of_the_current():
    common = np.zeros((6, 12, 6))
    common[0, 0, 0] = 1e-9
    common[0, 0, 1] = -100e-9
    transfer = filter.Transfer(common, ((-0.1, 0.1), (-0.6, 0.6), (-0.05, 0.05)))
    assert filter.rest(transfer) == pytest.approx(0.01, rel=1e-6)
