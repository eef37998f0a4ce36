# ==============================================================================
# test_selection.py  Code-selection and calibration-loss tests
# ==============================================================================

import math

import pytest

from tanrx5 import selection


def test_best_code_in_both_orders():
    rising = {code: 0.05 + 0.01 * code for code in range(16)}
    falling = {code: 0.20 - 0.01 * code for code in range(16)}
    assert selection.best_code(rising) == 15
    assert selection.best_code(falling) == 0


def test_best_code_inside_the_range():
    amplitudes = {code: 0.1 - 0.004 * abs(code - 6) for code in range(16)}
    amplitudes[7] = 0.0999
    assert selection.best_code(amplitudes) == 6


def test_loss_is_positive_below_the_best():
    amplitudes = {0: 0.1, 1: 0.05, 2: 0.08}
    assert selection.calibration_loss_db(amplitudes, 1) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert selection.calibration_loss_db(amplitudes, 0) == 0


def test_loss_factor_of_two():
    assert selection.calibration_loss_db({3: 0.2, 4: 0.1}, 4) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("amplitudes", [{}, {0: 0.1, 1: float("nan")}, {0: 0.1, 1: -0.1}, {0: 0.1, 1: 0.0}])
def test_bad_sweeps_fail(amplitudes):
    with pytest.raises(ValueError):
        selection.best_code(amplitudes)


def test_unswept_choice_fails():
    with pytest.raises(ValueError):
        selection.calibration_loss_db({0: 0.1, 1: 0.2}, 5)
