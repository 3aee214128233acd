#!/usr/bin/env python3
import sys

import numpy as np

import waves

# Read a quarter symbol before the next transition's centre
READ_FRACTION = 0.75


def measure(folder):
    time_ps, signal = waves.read_wave(folder)
    codes, launch_ps = waves.read_codes(folder)
    if list(codes[waves.WARMUP:]) != list(range(64)):
        raise waves.InputError("codes.txt does not hold codes 0 to 63 in order")

    latency = waves.find_latency(time_ps, signal, codes, launch_ps)

    times = launch_ps[waves.WARMUP:] + latency + READ_FRACTION * waves.SYMBOL_PS
    levels = waves.sample_at(time_ps, signal, times)
    lsb = (levels[63] - levels[0]) / 63
    if lsb <= 0:
        raise waves.InputError("code 63 does not sit above code 0")

    # LINEARITY AGAINST THE END POINTS
    line = levels[0] + lsb * np.arange(64)
    wrong = int(np.count_nonzero(np.abs(levels - line) > lsb))
    step_error = float(np.max(np.abs(np.diff(levels) / lsb - 1)))

    return {
        "codes_wrong": wrong,
        "step_error_lsb": step_error,
        "lsb_mv": 1e3 * lsb,
        "latency_ps": latency,
    }


if __name__ == "__main__":
    sys.exit(waves.run(measure))
