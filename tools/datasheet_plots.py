#!/usr/bin/env python3
"""Datasheet plots from a signoff output folder: DNL and INL over the codes, S22 over frequency, PAM-4 eye."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
import eye  # noqa: E402
import waves  # noqa: E402

LEVEL = re.compile(r"^level (\d+) (\S+)\s*$", re.M)
POINT = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")
CODES = 64
S22_CODES = (0, 31, 63)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class InputError(Exception):
    pass


# READING
def run_folders(spec, bench):
    folders = sorted(path for path in (Path(spec) / bench).glob("*") if path.is_dir())
    if not folders:
        raise InputError(f"{spec}/{bench}: no run folders")
    return folders


def point_name(folder):
    match = POINT.match(folder.name)
    return match["corner"], int(match["sample"]) if match["sample"] else 0


def read_levels(log):
    """The 64 levels that the linearity deck echoes, in code order."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"{log}: {error}")
    found = LEVEL.findall(text)
    if len(found) != CODES:
        raise InputError(f"{log}: {len(found)} levels, {CODES} expected")
    levels = np.full(CODES, np.nan)
    for code, value in found:
        try:
            levels[int(code)] = float(value)
        except (ValueError, IndexError):
            raise InputError(f"{log}: unreadable level {code} {value}")
    if np.isnan(levels).any():
        raise InputError(f"{log}: a code is missing or repeated")
    return levels


def read_s22(path):
    """Frequency (Hz) and S22 (dB) from ngspice's wrdata."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise InputError(f"{path}: {error}")
    if table.shape[1] < 2 or len(table) < 2 or not np.isfinite(table[:, :2]).all():
        raise InputError(f"{path}: not a frequency and S22 table")
    return table[:, 0], table[:, 1]


# FIGURES
def dnl_inl(levels):
    """DNL and INL in LSB against the line through codes 0 and 63."""
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        raise InputError("the transfer does not rise from code 0 to code 63")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return dnl, inl


def worst(values):
    """Largest magnitude and where it is."""
    index = int(np.argmax(np.abs(values)))
    return abs(values[index]), index


# PLOTS
def plot_linearity(spec, png):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True)
    summary = []
    curves = {}
    for folder in run_folders(spec, "linearity"):
        corner, sample = point_name(folder)
        dnl, inl = dnl_inl(read_levels(folder / "run.log"))
        curves.setdefault(corner, []).append((dnl, inl))
        summary.append((folder.name, worst(dnl)[0], worst(inl)[0]))

    # Envelope over the samples of each corner
    for corner, pairs in curves.items():
        colour = COLOURS.get(corner, "tab:gray")
        dnl = np.array([pair[0] for pair in pairs])
        inl = np.array([pair[1] for pair in pairs])
        upper.fill_between(np.arange(1, CODES), dnl.min(0), dnl.max(0), color=colour, alpha=0.3,
                           linewidth=0)
        lower.fill_between(np.arange(CODES), inl.min(0), inl.max(0), color=colour, alpha=0.3,
                           linewidth=0, label=f"{corner}, {len(pairs)} runs")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.legend(loc="upper right", fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return summary


def plot_return_loss(spec, png):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    summary = []
    for folder in run_folders(spec, "outport"):
        corner, sample = point_name(folder)
        largest = -np.inf
        for code, style in zip(S22_CODES, ("-", "--", ":")):
            frequency, s22 = read_s22(folder / f"s22_code_{code}")
            axis.semilogx(frequency / 1e9, s22, style, color=COLOURS.get(corner, "tab:gray"),
                          alpha=0.6, linewidth=0.8)
            largest = max(largest, s22.max())
        summary.append((folder.name, largest))
    for code, style in zip(S22_CODES, ("-", "--", ":")):
        axis.plot([], [], style, color="black", label=f"code {code}")
    for corner, colour in COLOURS.items():
        axis.plot([], [], color=colour, label=corner)
    axis.axhline(-10, color="black", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential S22 (dB)")
    axis.legend(loc="lower right", fontsize=7, ncol=2)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return summary


def plot_eye(folder, png):
    try:
        latency, ui, traces, height, count = eye.eye_traces(folder)
    except waves.InputError as error:
        raise InputError(str(error))
    figure, axis = plt.subplots(figsize=(4.5, 3), dpi=100)
    axis.plot(ui, traces.T, color="tab:blue", alpha=0.2, linewidth=0.6)
    axis.set_title(f"PAM-{count}, {len(traces)} symbols at 16 GBd")
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("v(outp) - v(outn) (V)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return latency, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run, such as build/signoff/pailine/spec")
    parser.add_argument("out", help="folder for the pictures")
    parser.add_argument("--eye", default="tt_sample_1", help="pam4 run folder for the eye")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        linearity = plot_linearity(args.spec, out / "linearity.png")
        return_loss = plot_return_loss(args.spec, out / "return_loss.png")
        latency, height = plot_eye(Path(args.spec) / "pam4" / args.eye, out / "eye_pam4.png")
    except InputError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for name, dnl, inl in linearity:
        print(f"linearity {name}: dnl {dnl:.4f} LSB, inl {inl:.4f} LSB")
    for name, largest in return_loss:
        print(f"outport {name}: worst S22 {largest:.2f} dB")
    print(f"pam4 {args.eye}: latency {latency:.1f} ps, inner eye {1e3 * height:.0f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
