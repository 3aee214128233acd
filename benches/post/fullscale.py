#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

import waves

PATTERN = [0] * 4 + [63] * 4 + [0] * 4 + [63] * 4
SYMBOL_RATE_GBD = 16.0
DIFFERENTIAL_OHM = 100.0


def figure_of_merit(symbol_rate_gbd, swing_vppd, power_mw):
    """Symbol rate times Vpp squared over 8 Z0 PDC, with Z0 the differential impedance."""
    return symbol_rate_gbd * swing_vppd ** 2 / (8 * DIFFERENTIAL_OHM * power_mw * 1e-3)


def measure(folder):
    time_ps, signal = waves.read_wave(folder)
    codes, launch_ps = waves.read_codes(folder)
    if list(codes[waves.WARMUP:]) != PATTERN:
        raise waves.InputError("codes.txt does not hold the full-scale pattern")
    power_mw = waves.read_figure(Path(folder) / "power.txt", "power_mw")
    if power_mw <= 0:
        raise waves.InputError(f"power_mw = {power_mw} is not positive")

    latency = waves.find_latency(time_ps, signal, codes, launch_ps)

    # HOLD LEVELS AND RIPPLE
    # Each hold is read over its last two symbols, stopping a quarter symbol short of
    # the next transition so that its edge does not pull the mean. The ripple window
    # stops half a symbol short, because the foot of the next edge would count as ripple.
    levels, ripples = [], []
    for hold in range(4):
        start = launch_ps[waves.WARMUP + 4 * hold + 2] + latency
        levels.append(waves.mean_between(time_ps, signal, start, start + 1.75 * waves.SYMBOL_PS))
        held = waves.values_between(time_ps, signal, start, start + 1.5 * waves.SYMBOL_PS)
        ripples.append(float(np.ptp(held)))
    swing_first = levels[1] - levels[0]
    swing_second = levels[3] - levels[2]
    swing = min(swing_first, swing_second)
    mean_swing = (swing_first + swing_second) / 2
    if mean_swing <= 0:
        raise waves.InputError(f"code 63 does not sit above code 0 (swing {mean_swing:.3g} V)")

    # OVERSHOOT
    # Every hold after the first starts with a full-scale edge, and its peak beyond the
    # settled level is taken in the direction of the step.
    overshoots = []
    for hold in range(1, 4):
        start = launch_ps[waves.WARMUP + 4 * hold] + latency
        stop = start + 3.75 * waves.SYMBOL_PS
        step = levels[hold] - levels[hold - 1]
        if abs(step) < 0.5 * mean_swing:
            raise waves.InputError(f"hold {hold} does not step by full scale from the one before")
        beyond = np.sign(step) * (waves.values_between(time_ps, signal, start, stop) - levels[hold])
        overshoots.append(100 * float(np.max(beyond)) / abs(step))

    return {
        "swing_vppd": swing,
        "swing_first_vppd": swing_first,
        "swing_second_vppd": swing_second,
        "pair_mismatch_pct": 100 * abs(swing_first - swing_second) / mean_swing,
        "latency_ps": latency,
        "fom_gbd": figure_of_merit(SYMBOL_RATE_GBD, swing, power_mw),
        "overshoot_pct": max(overshoots),
        "ripple_mv": 1e3 * max(ripples),
    }


if __name__ == "__main__":
    sys.exit(waves.run(measure))
