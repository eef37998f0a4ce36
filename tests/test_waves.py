# ==============================================================================
# test_waves.py  Tone, crossing and file tests with known answers
# ==============================================================================

import math

import numpy as np
import pytest

from tanrx5 import waves
from tests import synthetic

F_IF = 0.95e9


def test_known_amplitude_within_0p1_db():
    time = synthetic.time_base()
    value = 0.123 * np.sin(2 * math.pi * F_IF * time + 0.7) + 0.2 * np.sin(2 * math.pi * 5.2e9 * time) + 0.3
    found = waves.amplitude(time, value, F_IF, 100e-9, 120e-9)
    assert abs(20 * math.log10(found / 0.123)) < 0.1


def test_factor_of_two_is_seen():
    time = synthetic.time_base()
    small = waves.amplitude(time, 0.1 * np.cos(2 * math.pi * F_IF * time), F_IF, 100e-9, 120e-9)
    large = waves.amplitude(time, 0.2 * np.cos(2 * math.pi * F_IF * time), F_IF, 100e-9, 120e-9)
    assert abs(20 * math.log10(large / small) - 6.02) < 0.05


def test_rising_and_falling_edges_differ():
    time = np.linspace(0, 10e-9, 1001)
    pulse = synthetic.step(time, 2e-9) - synthetic.step(time, 7e-9)
    assert waves.crossing(time, pulse, 0.6, rising=True) == pytest.approx(2e-9, abs=2e-11)
    assert waves.crossing(time, pulse, 0.6, rising=False) == pytest.approx(7e-9, abs=2e-11)
    assert waves.crossing(time, -pulse, -0.6, rising=True) == pytest.approx(7e-9, abs=2e-11)


def test_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(waves.WaveError):
        waves.amplitude(time, np.zeros(101), F_IF, 5e-9, 25e-9)


def test_missing_crossing_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(waves.WaveError):
        waves.crossing(time, np.zeros(101), 0.6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("case", ["garbled_text.txt", "short_columns.txt", "time_backwards.txt", "not_finite.txt",
                                  "two_time_bases.txt"])
def test_garbled_files_fail(case):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(f"tests/cases/{case}", ["a", "b"])


def test_good_file_reads():
    time, wave = waves.read_wrdata("tests/cases/two_vectors.txt", ["a", "b"])
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(wave["b"]) == [0.5, 0.25, 0.125]
