# ==============================================================================
# test_wake.py  Wake extractor on synthetic runs with known answers
# ==============================================================================

import math

import numpy as np

import pytest

from tanrx5 import wake, waves
from tests import synthetic


def figures(time, wave):
    lines = []
    wake.measure(time, wave, report=lines.append)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_gain_and_code():
    time, wave = synthetic.make(chosen=5, if_volts=0.3)
    found = figures(time, wave)
    expected_dbm = 10 * math.log10(0.3**2 / 2000 / 1e-3)
    assert found["code"] == 5
    assert found["if_dbm"] == pytest.approx(expected_dbm, abs=0.1)
    assert found["gain_db"] == pytest.approx(expected_dbm + 40, abs=0.1)
    assert found["cal_loss_db"] == pytest.approx(0, abs=1e-6)
    assert found["idd_ma"] == pytest.approx(12.0, abs=1e-6)
    assert found["lna_ic_ma"] == pytest.approx(2.5, abs=1e-6)
    assert found["mixer_ic_ma"] == pytest.approx(2.5, abs=1e-6)


def test_factor_of_two_in_if():
    low = figures(*synthetic.make(if_volts=0.15))
    high = figures(*synthetic.make(if_volts=0.3))
    assert high["gain_db"] - low["gain_db"] == pytest.approx(6.02, abs=0.1)


def test_settling_follows_the_if_step():
    early = figures(*synthetic.make(settle_at=200e-9))
    late = figures(*synthetic.make(settle_at=390e-9))
    assert early["settle_ns"] == pytest.approx(195, abs=5)
    assert late["settle_ns"] == pytest.approx(385, abs=5)


def test_settling_counts_a_dip_as_well_as_a_peak():
    found = figures(*synthetic.make(settle_at=300e-9, search_if_volts=0.1))
    assert found["settle_ns"] == pytest.approx(295, abs=5)


def test_search_drift_seen_by_the_steady_reference():
    # The search kept code 2 from its own samples; the steady sweep finds code 0 best.
    sweep = {code: 0.12 - 0.006 * code for code in range(16)}
    found = figures(*synthetic.make(chosen=2, sweep=sweep))
    assert found["best_code"] == 0
    assert found["cal_loss_db"] == pytest.approx(20 * math.log10(0.12 / 0.108), abs=0.05)


@pytest.mark.parametrize("best", [0, 15])
def test_best_code_found_at_either_end(best):
    sweep = {code: 0.1 - 0.003 * abs(code - best) for code in range(16)}
    found = figures(*synthetic.make(chosen=7, sweep=sweep))
    assert found["best_code"] == best
    assert found["cal_loss_db"] > 0


def test_swapped_if_sign_gives_the_same_power():
    time, wave = synthetic.make()
    swapped = dict(wave, ifp=wave["ifn"], ifn=wave["ifp"])
    assert figures(time, swapped)["gain_db"] == pytest.approx(figures(time, wave)["gain_db"], abs=1e-9)


def test_enable_that_never_rises_fails():
    time, wave = synthetic.make()
    with pytest.raises(waves.WaveError):
        figures(time, dict(wave, en=wave["en"] * 0))


def test_search_that_never_ends_fails():
    time, wave = synthetic.make()
    with pytest.raises(waves.WaveError):
        figures(time, dict(wave, busy=wave["busy"] * 0))


def test_short_sweep_fails():
    time, wave = synthetic.make()
    keep = time < 470e-9
    with pytest.raises(waves.WaveError):
        figures(time[keep], {name: value[keep] for name, value in wave.items()})


def test_main_reads_the_run_folder(tmp_path, capsys):
    time, wave = synthetic.make(chosen=9)
    synthetic.write(tmp_path / "wake.txt", time, wave)
    (tmp_path / "run.log").write_text("Transient iterations = 2015\nTransient timepoints = 1000\n"
                                      "sweep_only = 0\nngspice cpu seconds: 12.5\n")
    assert wake.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "code = 9" in printed
    assert "cpu_s = 12.5" in printed
    assert "tran_iterations = 2015" in printed


def write_run(folder, time, wave, log):
    synthetic.write(folder / "wake.txt", time, wave)
    (folder / "run.log").write_text(log)


@pytest.mark.parametrize("log, missing", [
    ("Transient timepoints = 1000\nsweep_only = 0\nngspice cpu seconds: 12.5\n", "iteration"),
    ("Transient iterations = 2015\nngspice cpu seconds: 12.5\n", "sweep_only"),
])
def test_main_fails_without_a_log_line(tmp_path, capsys, log, missing):
    write_run(tmp_path, *synthetic.make(chosen=9), log)
    assert wake.main([str(tmp_path)]) == 1
    assert missing in capsys.readouterr().out


def test_main_fails_without_its_file(tmp_path, capsys):
    assert wake.main([str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_settling_counts_from_the_last_enable_edge():
    # en drops from 100 to 130 ns; the IF settles at 300 ns, 170 ns after the restart.
    time, wave = synthetic.make(settle_at=300e-9)
    wave["en"] = synthetic.step(time, synthetic.T_ENABLE) - synthetic.step(time, 100e-9) + synthetic.step(time, 130e-9)
    wave["trk"] = synthetic.step(time, 185e-9) - synthetic.step(time, 195e-9)
    found = figures(time, wave)
    assert found["settle_ns"] == pytest.approx(170, abs=5)


def test_silent_if_before_the_mixer_wakes():
    # A balanced mixer that is still off gives exactly zero at the IF.
    time, wave = synthetic.make(settle_at=250e-9)
    quiet = time < 40e-9
    wave["ifp"] = np.where(quiet, 2.45, wave["ifp"])
    wave["ifn"] = np.where(quiet, 2.45, wave["ifn"])
    found = figures(time, wave)
    assert found["settle_ns"] == pytest.approx(245, abs=5)


def test_first_forced_code_is_read_after_the_tone_settles():
    # The tone turns on with force, so the first 2.5 ns of code 0 read 40 % low.
    time, wave = synthetic.make(chosen=0)
    ramp = (time >= synthetic.T_FORCE) & (time < synthetic.T_FORCE + 2.5e-9)
    for name, middle in (("tankp", 2.48), ("tankn", 2.48)):
        wave[name] = np.where(ramp, middle + 0.6 * (wave[name] - middle), wave[name])
    found = figures(time, wave)
    assert found["best_code"] == 0
    assert found["cal_loss_db"] == pytest.approx(0, abs=1e-6)


def test_last_forced_code_is_read_up_to_the_end_of_the_run():
    # The run ends 5.2 ns into code 15, so no room is left for a next edge.
    time, wave = synthetic.make()
    keep = time < synthetic.T_FORCE + 15 * synthetic.T_CODE + 5.2e-9
    found = figures(time[keep], {name: value[keep] for name, value in wave.items()})
    assert found["best_code"] == 5


def test_sweep_run_reads_the_forced_codes_while_the_search_runs(tmp_path, capsys):
    # The sweep starts while busy is still high, so there is no gain window.
    sweep = {code: 0.1 - 0.004 * abs(code - 11) for code in range(16)}
    time, wave = synthetic.make(chosen=3, sweep=sweep)
    wave["busy"] = synthetic.step(time, 30e-9)
    write_run(tmp_path, time, wave, "Transient iterations = 2015\nsweep_only = 1\nngspice cpu seconds: 12.5\n")
    assert wake.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "best_code = 11" in printed
    assert "sweep_peak_mv = 100.00" in printed
    assert "gain_db" not in printed
    assert "tran_iterations = 2015" in printed


def test_normal_run_with_the_search_still_busy_fails(tmp_path, capsys):
    time, wave = synthetic.make(chosen=3)
    wave["busy"] = synthetic.step(time, 30e-9)
    write_run(tmp_path, time, wave, "Transient iterations = 2015\nsweep_only = 0\nngspice cpu seconds: 12.5\n")
    assert wake.main([str(tmp_path)]) == 1
