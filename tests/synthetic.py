# ==============================================================================
# synthetic.py  Synthetic wake-bench waveforms with known answers
# ==============================================================================

import math

import numpy as np

from tanrx5 import wake

VDDL = 1.2
T_ENABLE = 5e-9
T_DONE = 380e-9
T_FORCE = 420e-9
T_CODE = 6e-9
T_STOP = 520e-9


def time_base(seed=1):
    """Uneven steps of 1 to 4 ps, as an adaptive transient gives."""
    steps = np.random.default_rng(seed).uniform(1e-12, 4e-12, int(T_STOP / 2.4e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= T_STOP]


def step(time, when, high=VDDL):
    return np.where(time >= when, high, 0.0)


def make(chosen=5, sweep=None, if_volts=0.3, settle_at=None, search_if_volts=0.6, seed=1):
    """A wake waveform: search, gain window, then the forced sweep with the given tank amplitudes."""
    sweep = sweep or {code: 0.1 * (1 - 0.04 * abs(code - chosen)) for code in range(16)}
    time = time_base(seed)
    settle_at = T_DONE + 3e-9 if settle_at is None else settle_at
    code = np.full(time.shape, chosen, dtype=int)
    forced = time >= T_FORCE
    code[forced] = np.minimum(((time[forced] - T_FORCE) // T_CODE).astype(int), 15)
    tank_volts = np.array([sweep[c] for c in range(16)])[code]
    if_amp = np.where(time < settle_at, search_if_volts, if_volts)
    if_diff = if_amp * np.cos(2 * math.pi * wake.F_IF * time + 0.3) + 0.05 * np.cos(2 * math.pi * 4.25e9 * time)
    tank = tank_volts * np.cos(2 * math.pi * wake.F_RF * time + 1.1)
    wave = {
        "ifp": 2.45 + if_diff / 2, "ifn": 2.45 - if_diff / 2,
        "tankp": 2.48 + tank / 2, "tankn": 2.48 - tank / 2,
        "busy": step(time, 30e-9) - step(time, T_DONE), "force": step(time, T_FORCE), "en": step(time, T_ENABLE),
        "cmp": np.zeros(time.shape), "trk": np.zeros(time.shape), "sel": np.zeros(time.shape),
        "i_vcc": np.full(time.shape, -10.5e-3), "i_vddl": np.full(time.shape, -1.5e-3),
        "i_tank_p": np.full(time.shape, 2.5e-3), "i_tank_n": np.full(time.shape, 2.5e-3),
        "i_if_p": np.full(time.shape, 2.4e-3), "i_if_n": np.full(time.shape, 2.6e-3),
    }
    for bit in range(4):
        wave[f"b{bit}"] = VDDL * ((code >> bit) & 1)
    # code 0 tracked from 60 ns, held from 70 ns
    wave["trk"] = step(time, 60e-9) - step(time, 70e-9)
    return time, wave


def write(path, time, wave):
    columns = []
    for name in wake.VECTORS:
        columns += [time, wave[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
