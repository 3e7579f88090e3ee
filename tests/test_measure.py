# ----------------------------------------------------------------------------
# test_measure.py  measurements against signals with known answers
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import measure, raw

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def simulate(deck, folder):
    shutil.copy(CASES / deck, folder)
    subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True)
    return folder


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    return simulate("rc.sp", tmp_path_factory.mktemp("rc"))


@pytest.fixture(scope="module")
def tone(tmp_path_factory):
    return simulate("tone.sp", tmp_path_factory.mktemp("tone"))


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def test_raw_reads_complex_response(rc):
    vectors = raw.read(rc / "rc_ac.raw")
    assert list(vectors) == ["frequency", "v(out)"]
    frequency = raw.scale(vectors)
    assert frequency[0] == pytest.approx(0.1)
    assert frequency[-1] == pytest.approx(1e4)
    corner = 1 / (2 * np.pi * 1e6 * 1e-9)
    expected = 1 / (1 + 1j * frequency / corner)
    assert np.allclose(vectors["v(out)"], expected, rtol=1e-6)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawFileError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")


def test_raw_garbled_header_fails():
    with pytest.raises(raw.RawFileError, match="not a readable ngspice raw file"):
        raw.read(CASES / "garbled_raw.txt")


def test_raw_truncated_file_fails(rc, tmp_path):
    whole = (rc / "rc_ac.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) - 100])
    with pytest.raises(raw.RawFileError):
        raw.read(cut)


def test_raw_text_instead_of_raw_fails(tmp_path):
    text = tmp_path / "log.raw"
    text.write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(raw.RawFileError):
        raw.read(text)


def test_raw_unknown_vector_names_the_file_contents(rc):
    vectors = raw.read(rc / "rc_ac.raw")
    with pytest.raises(raw.RawFileError, match="v\\(out\\)"):
        raw.vector(vectors, "v(outp)")


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

def test_known_third_harmonic_from_ngspice(tone):
    vectors = raw.read(tone / "tone.raw")
    lines = measure.harmonics(raw.scale(vectors), vectors["v(in)"], 60)
    assert lines[0] == pytest.approx(0.2, rel=0.01)
    assert lines[2] == pytest.approx(2e-3, rel=0.05)
    assert measure.thd_pct(lines) == pytest.approx(1.0, rel=0.05)


def test_harmonic_lines_are_peak_amplitudes():
    time = np.linspace(0, 0.1, 40001)
    signal = 0.3 * np.sin(2 * np.pi * 30 * time) + 0.006 * np.cos(2 * np.pi * 90 * time + 1)
    signal += 0.003 * np.sin(2 * np.pi * 60 * time)
    lines = measure.harmonics(time, signal, 30)
    assert lines[0] == pytest.approx(0.3, rel=1e-3)
    assert lines[1] == pytest.approx(0.003, rel=0.01)
    assert lines[2] == pytest.approx(0.006, rel=0.01)
    assert measure.thd_pct(lines) == pytest.approx(100 * np.hypot(0.003, 0.006) / 0.3, rel=0.01)


def test_harmonics_need_two_periods():
    time = np.linspace(0, 0.02, 1001)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, np.sin(2 * np.pi * 60 * time), 60)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_resistor_noise_through_rc_from_ngspice(rc):
    vectors = raw.read(rc / "rc_noise.raw")
    corner = 1 / (2 * np.pi * 1e6 * 1e-9)
    band = corner * (np.arctan(1000 / corner) - np.arctan(1 / corner))
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * 1e6 * band)
    result = measure.noise_rms(raw.scale(vectors), vectors["onoise_spectrum"], 1, 1000)
    assert result == pytest.approx(expected, rel=0.01)


def test_white_noise_band_edges_between_points():
    frequency = np.geomspace(0.5, 2000, 37)
    density = np.full_like(frequency, 1e-6)
    assert measure.noise_rms(frequency, density, 1, 1000) == pytest.approx(1e-6 * np.sqrt(999))
    assert measure.noise_rms(frequency, density, 10, 100) == pytest.approx(1e-6 * np.sqrt(90))


def test_noise_band_outside_sweep_fails():
    frequency = np.geomspace(1, 100, 21)
    with pytest.raises(measure.MeasureError):
        measure.noise_rms(frequency, np.ones_like(frequency), 1, 1000)


# ----------------------------------------------------------------------------
# -3 dB point
# ----------------------------------------------------------------------------

def test_rc_corner_from_ngspice(rc):
    vectors = raw.read(rc / "rc_ac.raw")
    gain_db = 20 * np.log10(np.abs(vectors["v(out)"]))
    corner = 1 / (2 * np.pi * 1e6 * 1e-9)
    assert measure.f3db(raw.scale(vectors), gain_db) == pytest.approx(corner, rel=0.005)


def test_f3db_takes_the_falling_edge_of_a_band_pass():
    frequency = np.geomspace(0.1, 1e4, 301)
    s = 1j * frequency
    gain_db = 20 * np.log10(np.abs(s / (s + 0.2) / (1 + s / 300)))

    # The high-pass takes 0.17 dB at the 1 Hz reference, so the point lies a
    # little above 300 Hz.
    reference = 1 / (1 + 0.2**2) / (1 + (1 / 300) ** 2)
    expected = 300 * np.sqrt(2 / reference - 1)
    assert measure.f3db(frequency, gain_db) == pytest.approx(expected, rel=0.005)


def test_f3db_of_a_rising_response_fails():
    frequency = np.geomspace(0.1, 1e4, 301)
    gain_db = 20 * np.log10(np.abs(1 + 1j * frequency / 100))
    with pytest.raises(measure.MeasureError):
        measure.f3db(frequency, gain_db)


def test_f3db_is_relative_to_the_reference_gain():
    frequency = np.geomspace(0.1, 1e4, 301)
    gain_db = 20 * np.log10(np.abs(0.25 / (1 + 1j * frequency / 75)))
    assert measure.f3db(frequency, gain_db) == pytest.approx(75, rel=0.01)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

def test_worst_picks_largest_magnitude_in_both_orders():
    assert measure.worst([2.0, -5.0]) == -5.0
    assert measure.worst([-5.0, 2.0]) == -5.0
    assert measure.worst([5.0, -2.0]) == 5.0
    assert measure.worst([-2.0, 5.0]) == 5.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
