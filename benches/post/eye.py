#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import waves


def eye_traces(folder):
    """Latency, two-symbol traces from -0.5 to 1.5 UI, and the inner eye height."""
    time_ps, signal = waves.read_wave(folder)
    codes, launch_ps = waves.read_codes(folder)
    latency = waves.find_latency(time_ps, signal, codes, launch_ps)

    offsets = np.arange(-0.5, 1.5 + 1e-9, 0.02) * waves.SYMBOL_PS
    traces = []
    for launch in launch_ps[waves.WARMUP:-1] + latency:
        if launch + offsets[0] >= time_ps[0] and launch + offsets[-1] <= time_ps[-1]:
            traces.append(np.interp(launch + offsets, time_ps, signal))
    if len(traces) < 16:
        raise waves.InputError(f"{folder}: only {len(traces)} symbols inside the wave")

    # Inner eye height at the centre, between neighbouring levels
    symbols = codes[waves.WARMUP:]
    centres = waves.sample_at(time_ps, signal,
                              launch_ps[waves.WARMUP:] + latency + waves.SYMBOL_PS / 2)
    levels = sorted(set(symbols))
    heights = [centres[symbols == upper].min() - centres[symbols == lower].max()
               for lower, upper in zip(levels, levels[1:])]
    return latency, offsets / waves.SYMBOL_PS, np.array(traces), min(heights), len(levels)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PAM-4 and PAM-8 eyes side by side")
    parser.add_argument("pam4", help="run folder of the PAM-4 eye bench")
    parser.add_argument("pam8", help="run folder of the PAM-8 eye bench")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args(argv)

    figures = {}
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=100, sharey=True)
    try:
        for axis, folder, name in zip(axes, (args.pam4, args.pam8), ("pam4", "pam8")):
            latency, ui, traces, height, count = eye_traces(folder)
            axis.plot(ui, traces.T, color="tab:blue", alpha=0.15, linewidth=0.6)
            axis.set_title(f"PAM-{count}, {len(traces)} symbols")
            axis.set_xlabel("time (UI)")
            axis.grid(True, alpha=0.3)
            figures[f"latency_{name}_ps"] = latency
            figures[f"eye_height_{name}_mv"] = 1e3 * height
    except waves.InputError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    axes[0].set_ylabel("v(outp) - v(outn) (V)")
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
