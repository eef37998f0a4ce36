# ==============================================================================
# wake.py  Gain, settling and calibration figures of the wake bench
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import selection, waves

VECTORS = ["ifp", "ifn", "tankp", "tankn", "busy", "force", "en", "b0", "b1", "b2", "b3", "cmp", "trk", "sel",
           "i_vcc", "i_vddl", "i_tank_p", "i_tank_n", "i_if_p", "i_if_n"]

F_RF = 5.2e9
F_IF = 0.95e9
RF_DBM = -40.0
R_LOAD = 1000.0

# An exact 20 ns gain window holds 19 IF periods and 104 RF periods.
GAIN_WINDOW = 20e-9
# Short windows for settling: four IF periods.
SETTLE_WINDOW = 4 / F_IF
SETTLE_STEP = 0.25e-9
SETTLE_DB = 1.0
# Forced codes: 15 RF periods at the end of each code, clear of the next edge,
# and at least 2 ns after its own. The first code lasts longer on the bench, so
# that the tone's own turn-on has settled when it is read.
CODE_DELAY = 2e-9
CODE_END = 0.5e-9
CODE_WINDOW = 15 / F_RF


def logic_level(values):
    return 0.5 * (float(np.max(values)) + float(np.min(values)))


def code_at(time, wave, when, threshold):
    return sum((waves.level_at(time, wave[f"b{bit}"], when) > threshold) << bit for bit in range(4))


def if_dbm(time, wave, start, stop):
    volts = waves.amplitude(time, wave["ifp"] - wave["ifn"], F_IF, start, stop)
    # A balanced mixer that is still off gives exactly zero.
    if volts == 0:
        return -math.inf
    return 10 * math.log10(volts**2 / (2 * R_LOAD) / 1e-3)


def settle_time(time, wave, t_enable, t_window, final_dbm):
    """Time from enable after which every short-window IF level stays within 1 dB of final."""
    last_out = t_enable
    start = t_enable
    while start + SETTLE_WINDOW <= t_window + GAIN_WINDOW:
        level = if_dbm(time, wave, start, start + SETTLE_WINDOW)
        if abs(level - final_dbm) > SETTLE_DB:
            last_out = start + SETTLE_WINDOW
        start += SETTLE_STEP
    return last_out - t_enable


def forced_sweep(time, wave, t_force, threshold):
    """Steady tank amplitude of each forced code, keyed by the code read from the bank's bits."""
    edges = [t_force] + [edge for bit in range(4) for edge in waves.crossings(time, wave[f"b{bit}"], threshold, t_force)]
    bounds = sorted(set(edges)) + [float(time[-1])]
    tank = wave["tankp"] - wave["tankn"]
    amplitudes = {}
    for begin, end in zip(bounds[:-1], bounds[1:]):
        # The run's end is no edge, so the last code is read right up to it.
        start = end - CODE_END * (end < bounds[-1]) - CODE_WINDOW
        if start >= begin + CODE_DELAY:
            code = code_at(time, wave, start, threshold)
            amplitudes[code] = waves.amplitude(time, tank, F_RF, start, start + CODE_WINDOW)
    return amplitudes


def measure(time, wave, report=print, detail=False):
    threshold = logic_level(wave["en"])
    t_force = waves.crossing(time, wave["force"], threshold)
    # The last enable edge ahead of the sweep starts the search that counts.
    rising = [when for when in waves.crossings(time, wave["en"], threshold)
              if when < t_force and waves.level_at(time, wave["en"], when + 50e-12) > threshold]
    if not rising:
        raise waves.WaveError("en never rises ahead of the forced sweep")
    t_enable = rising[-1]
    t_done = waves.crossing(time, wave["busy"], threshold, rising=False, after=t_enable)
    t_window = t_force - GAIN_WINDOW
    if t_window < t_done:
        raise waves.WaveError("the gain window starts before the search ends")

    chosen = code_at(time, wave, t_window, threshold)
    final_dbm = if_dbm(time, wave, t_window, t_force)
    gain_db = final_dbm - RF_DBM
    settle = settle_time(time, wave, t_enable, t_window, final_dbm)

    amplitudes = forced_sweep(time, wave, t_force, threshold)
    missing = sorted(set(range(16)) - set(amplitudes))
    if missing:
        raise waves.WaveError(f"the forced sweep lacks codes {missing}")
    best = selection.best_code(amplitudes)
    loss = selection.calibration_loss_db(amplitudes, chosen)

    idd = -(waves.average(time, wave["i_vcc"], t_window, t_force) + waves.average(time, wave["i_vddl"], t_window, t_force))
    t_code0_hold = waves.crossing(time, wave["trk"], threshold, rising=False, after=t_enable)

    def collector_ma(name, when):
        return 1e3 * 0.5 * (waves.level_at(time, wave[f"{name}_p"], when) + waves.level_at(time, wave[f"{name}_n"], when))

    report(f"code = {chosen}")
    report(f"best_code = {best}")
    report(f"if_dbm = {final_dbm:.3f}")
    report(f"gain_db = {gain_db:.3f}")
    report(f"settle_ns = {settle * 1e9:.2f}")
    report(f"search_ns = {(t_done - t_enable) * 1e9:.2f}")
    report(f"cal_loss_db = {loss:.3f}")
    report(f"idd_ma = {idd * 1e3:.3f}")
    report(f"lna_ic_hold_ma = {collector_ma('i_tank', t_code0_hold):.4f}")
    report(f"mixer_ic_hold_ma = {collector_ma('i_if', t_code0_hold):.4f}")
    report(f"lna_ic_ma = {collector_ma('i_tank', t_force):.4f}")
    report(f"mixer_ic_ma = {collector_ma('i_if', t_force):.4f}")
    if detail:
        report("")
        report("forced sweep (tank amplitude at 5.2 GHz, differential)")
        for code in range(16):
            mark = " chosen" * (code == chosen) + " best" * (code == best)
            report(f"  code {code:2d}  {amplitudes[code] * 1e3:8.2f} mV  {20 * math.log10(amplitudes[code] / amplitudes[best]):6.2f} dB{mark}")
        report("")
        report("search steps (decision read at each rising edge after a hold)")
        after = t_enable
        while True:
            try:
                t_hold = waves.crossing(time, wave["trk"], threshold, rising=False, after=after)
            except waves.WaveError:
                break
            if t_hold > t_done:
                break
            code = code_at(time, wave, t_hold - 1e-9, threshold)
            decision = waves.level_at(time, wave["cmp"], t_hold + 9e-9) > threshold
            free = "B" if waves.level_at(time, wave["sel"], t_hold - 1e-9) > threshold else "A"
            report(f"  code {code:2d} on {free}  cmp {int(decision)}")
            after = t_hold + 1e-9
    return {"code": chosen, "gain_db": gain_db, "settle_ns": settle * 1e9, "cal_loss_db": loss}


def measure_sweep(time, wave, report=print):
    """Figures of a run that starts the forced sweep before the search ends."""
    threshold = logic_level(wave["en"])
    t_force = waves.crossing(time, wave["force"], threshold)
    amplitudes = forced_sweep(time, wave, t_force, threshold)
    missing = sorted(set(range(16)) - set(amplitudes))
    if missing:
        raise waves.WaveError(f"the forced sweep lacks codes {missing}")
    best = selection.best_code(amplitudes)
    report(f"best_code = {best}")
    report(f"sweep_peak_mv = {amplitudes[best] * 1e3:.2f}")
    return {"best_code": best}


def log_figure(log, pattern, what):
    found = re.findall(pattern, log.read_text(errors="replace")) if log.is_file() else []
    if not found:
        raise waves.WaveError(f"{log}: no {what}")
    return float(found[-1])


def cpu_seconds(log):
    # The bench's last line reads the run's user and system time from /proc.
    return log_figure(log, r"ngspice cpu seconds:\s*([0-9.eE+-]+)", "CPU time")


def iterations(log):
    # ngspice's own count of transient Newton iterations, from rusage.
    return log_figure(log, r"(?m)^Transient iterations\s*=\s*([0-9]+)\s*$", "transient iteration count")


def sweep_only(log):
    # The deck echoes its sweep_only parameter; a run without it is not read.
    return log_figure(log, r"(?m)^sweep_only\s*=\s*([0-9.eE+-]+)\s*$", "sweep_only parameter") > 0.5


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv and not argv[0].startswith("-") else os.environ.get("SIGNOFF_DIR", "."))
    detail = "--detail" in argv
    try:
        time, wave = waves.read_wrdata(folder / "wake.txt", VECTORS)
        if sweep_only(folder / "run.log"):
            measure_sweep(time, wave)
        else:
            measure(time, wave, detail=detail)
        print(f"cpu_s = {cpu_seconds(folder / 'run.log'):.1f}")
        print(f"tran_iterations = {iterations(folder / 'run.log'):.0f}")
    except (waves.WaveError, ValueError) as error:
        print(f"Error: wake extractor: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
