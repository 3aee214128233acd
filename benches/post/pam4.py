#!/usr/bin/env python3
import sys

import numpy as np

import waves

LEVEL_CODES = (0, 21, 42, 63)


def measure(folder):
    time_ps, signal = waves.read_wave(folder)
    codes, launch_ps = waves.read_codes(folder)
    symbols = codes[waves.WARMUP:]
    if not set(symbols) <= set(LEVEL_CODES):
        raise waves.InputError("codes.txt holds codes outside 0, 21, 42 and 63")
    if set(symbols) != set(LEVEL_CODES):
        raise waves.InputError("codes.txt does not use all four PAM-4 levels")

    latency = waves.find_latency(time_ps, signal, codes, launch_ps)

    # EYE CENTRE SAMPLES
    centres = launch_ps[waves.WARMUP:] + latency + waves.SYMBOL_PS / 2
    samples = waves.sample_at(time_ps, signal, centres)
    sent = np.array([LEVEL_CODES.index(code) for code in symbols])
    levels = [float(np.mean(samples[sent == level])) for level in range(4)]

    # RLM (IEEE 802.3)
    middle = (levels[0] + levels[3]) / 2
    if levels[3] - levels[0] <= 0:
        raise waves.InputError("code 63 does not sit above code 0")
    es1 = (levels[1] - middle) / (levels[0] - middle)
    es2 = (levels[2] - middle) / (levels[3] - middle)
    rlm = min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)

    # DECISIONS
    spacing = (levels[3] - levels[0]) / 3
    thresholds = levels[0] + (np.arange(3) + 0.5) * spacing
    decided = np.searchsorted(thresholds, samples)
    errors = int(np.count_nonzero(decided != sent))

    return {
        "level0_v": levels[0],
        "level1_v": levels[1],
        "level2_v": levels[2],
        "level3_v": levels[3],
        "rlm": rlm,
        "symbol_errors": errors,
        "latency_ps": latency,
    }


if __name__ == "__main__":
    sys.exit(waves.run(measure))
