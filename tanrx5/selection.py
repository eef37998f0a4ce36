# ==============================================================================
# selection.py  Code-selection check against the forced-code sweep
# ==============================================================================

import math


def best_code(amplitudes):
    """The code with the largest steady tank amplitude; amplitudes maps code to volts."""
    if not amplitudes:
        raise ValueError("no forced codes to compare")
    for code, value in amplitudes.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"code {code}: tank amplitude {value!r} is not a positive number")
    return max(amplitudes, key=lambda code: amplitudes[code])


def calibration_loss_db(amplitudes, chosen):
    """How far the chosen code's gain lies below the best code's, in dB.

    The mixer's gain does not depend on the code, so the ratio of steady tank
    amplitudes is the ratio of conversion gains.
    """
    if chosen not in amplitudes:
        raise ValueError(f"the chosen code {chosen} was not swept")
    best = best_code(amplitudes)
    return 20 * math.log10(amplitudes[best] / amplitudes[chosen])
