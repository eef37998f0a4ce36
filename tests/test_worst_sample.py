# ==============================================================================
# test_worst_sample.py  Worst-sample choice and wake deck at its seed
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from tanrx5 import worst_sample

CASES = Path(__file__).parent / "cases"
RUN = CASES / "worst_sample"
SAMPLES = RUN / "spec" / "detector_mismatch"
WAKE = CASES / "worst_sample_wake.sp"


def test_worst_is_the_largest_figure():
    worst, samples, failed = worst_sample.worst_sample(RUN)
    assert worst["seed"] == 2
    assert worst["figure"] == pytest.approx(7.25)
    assert worst["parameter"] == pytest.approx(3.4918529537e-04)
    assert len(samples) == 2


def test_worst_in_the_other_order(tmp_path):
    # Swap the two logs, so that the larger figure comes first.
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    folder = run / "spec" / "detector_mismatch"
    first, second = folder / "ss_hot_sample_1" / "run.log", folder / "ss_hot_sample_2" / "run.log"
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)
    worst, _, _ = worst_sample.worst_sample(run)
    assert worst["seed"] == 1
    assert worst["figure"] == pytest.approx(7.25)


def test_failed_sample_is_listed():
    _, _, failed = worst_sample.worst_sample(RUN)
    assert len(failed) == 1
    assert "ss_hot_sample_3" in failed[0]


def test_missing_run_fails(tmp_path):
    with pytest.raises(worst_sample.SampleError):
        worst_sample.worst_sample(tmp_path)


def test_sample_without_seed_fails(tmp_path):
    folder = tmp_path / "ss_hot_sample_1"
    shutil.copytree(SAMPLES / "ss_hot_sample_1", folder)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(".option seed=1 ", ".option "))
    with pytest.raises(worst_sample.SampleError):
        worst_sample.read_sample(folder)


def test_wake_deck_keeps_seed_models_and_order():
    sample = (SAMPLES / "ss_hot_sample_2" / "run.sp").read_text()
    deck = worst_sample.wake_deck(sample, WAKE.read_text(), -10, Path("/project"))
    lines = deck.splitlines()
    head = sample.splitlines()[: sample.splitlines().index(".ends tanrx5") + 1]
    assert lines[: len(head)] == head
    assert ".option seed=2 method=gear reltol=1e-4" in lines
    assert not any(line.startswith(".include ../ip") for line in lines)
    assert ".param shift     = -10" in lines
    assert ".param shift     = 0" not in lines
    assert lines[lines.index("run") + 1] == f"print {worst_sample.PARAMETER}"
    assert "shell sh /project/benches/cpu_seconds.sh" in lines
    assert lines[-4:] == [".param vdd=2.375", ".param vddl=1.14", ".param signoff_spare0=0", ".end"]
    assert deck.count(".end\n") == 1


def test_wake_deck_for_the_other_shift():
    sample = (SAMPLES / "ss_hot_sample_1" / "run.sp").read_text()
    deck = worst_sample.wake_deck(sample, WAKE.read_text(), 10, Path("/project"))
    assert ".param shift     = 10" in deck.splitlines()


def test_sample_deck_without_tail_fails():
    sample = (SAMPLES / "ss_hot_sample_1" / "run.sp").read_text().replace(".param vdd=", ".param supply=")
    with pytest.raises(worst_sample.SampleError):
        worst_sample.wake_deck(sample, WAKE.read_text(), -10, Path("/project"))


def test_wake_deck_without_shift_fails():
    sample = (SAMPLES / "ss_hot_sample_1" / "run.sp").read_text()
    with pytest.raises(worst_sample.SampleError):
        worst_sample.wake_deck(sample, WAKE.read_text().replace(".param shift", ".param offset"), -10, Path("/project"))
