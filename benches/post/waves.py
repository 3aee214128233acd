import os
import re
import sys
from pathlib import Path

import numpy as np

SYMBOL_PS = 62.5
WARMUP = 8
GRID_PS = 0.25
MAX_LATENCY_PS = 8 * SYMBOL_PS
MIN_CORRELATION = 0.5


class InputError(Exception):
    pass


# INPUTS

def read_wave(folder):
    """Time in ps and the first signal column of wave.txt."""
    path = Path(folder) / "wave.txt"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split() or lines[0].split()[0] != "time":
        raise InputError(f"{path}: no 'time ...' header (set wr_singlescale and wr_vecnames)")
    width = len(lines[0].split())
    if width < 2:
        raise InputError(f"{path}: no signal column")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != width or not np.all(np.isfinite(values)):
            raise InputError(f"{path}:{number}: expected {width} finite numbers")
        rows.append(values[:2])
    data = np.array(rows)
    if len(data) < 10:
        raise InputError(f"{path}: only {len(data)} rows")
    time_ps = data[:, 0] * 1e12
    if np.any(np.diff(time_ps) < 0):
        raise InputError(f"{path}: time runs backwards")
    # Breakpoints can repeat a time point, so the last value at each time is kept
    keep = np.append(np.diff(time_ps) > 0, True)
    return time_ps[keep], data[keep, 1]


def read_codes(folder):
    """Codes and launch times in ps from the stimulus' codes.txt."""
    path = Path(folder) / "codes.txt"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    codes, launches = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            index, code, launch = int(fields[0]), int(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise InputError(f"{path}:{number}: expected 'index code launch_ps'") from None
        if len(fields) != 3 or index != len(codes) or not 0 <= code <= 63:
            raise InputError(f"{path}:{number}: bad line {line.strip()!r}")
        codes.append(code)
        launches.append(launch)
    if len(codes) <= WARMUP:
        raise InputError(f"{path}: {len(codes)} symbols, no more than the warm-up")
    launch_ps = np.array(launches)
    if np.any(np.diff(launch_ps) <= 0):
        raise InputError(f"{path}: launch times do not rise")
    return np.array(codes), launch_ps


def read_figure(path, name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", path.read_text(), flags=re.M)
    try:
        value = float(match.group(1))
    except (AttributeError, ValueError):
        raise InputError(f"{path}: no '{name} = number' line") from None
    if not np.isfinite(value):
        raise InputError(f"{path}: {name} is not finite")
    return value


# LATENCY

def correlation(grid, signal, codes, launch_ps, delay):
    start = launch_ps[1] + delay
    stop = min(launch_ps[-1] + SYMBOL_PS + delay, grid[-1])
    inside = (grid >= start) & (grid < stop)
    if np.count_nonzero(inside) * GRID_PS < WARMUP * SYMBOL_PS:
        return -np.inf
    ideal = codes[np.searchsorted(launch_ps + delay, grid[inside], side="right") - 1]
    part = signal[inside]
    if np.ptp(ideal) == 0 or np.ptp(part) == 0:
        return -np.inf
    return np.corrcoef(ideal, part)[0, 1]


def find_latency(time_ps, signal, codes, launch_ps, max_ps=MAX_LATENCY_PS):
    """Delay from launch at the pins to the output that best aligns the codes with it."""
    grid = np.arange(time_ps[0], time_ps[-1], GRID_PS)
    resampled = np.interp(grid, time_ps, signal)

    def best(delays):
        scores = [correlation(grid, resampled, codes, launch_ps, delay) for delay in delays]
        index = int(np.argmax(scores))
        return delays[index], scores[index]

    coarse, _ = best(np.arange(0.0, max_ps + GRID_PS, 2.0))
    latency, score = best(np.arange(max(coarse - 2.0, 0.0), coarse + 2.0 + GRID_PS, GRID_PS))
    if score < MIN_CORRELATION:
        raise InputError(f"output does not follow the codes (correlation {score:.2f})")
    return float(latency)


# READING LEVELS

def covered(time_ps, start, stop):
    if start < time_ps[0] or stop > time_ps[-1]:
        raise InputError(f"wave covers {time_ps[0]:.1f} to {time_ps[-1]:.1f} ps, "
                         f"not {start:.1f} to {stop:.1f} ps")


def values_between(time_ps, signal, start, stop):
    covered(time_ps, start, stop)
    points = np.arange(start, stop, GRID_PS)
    return np.interp(points, time_ps, signal)


def mean_between(time_ps, signal, start, stop):
    return float(np.mean(values_between(time_ps, signal, start, stop)))


def sample_at(time_ps, signal, times):
    times = np.asarray(times, dtype=float)
    covered(time_ps, times.min(), times.max())
    return np.interp(times, time_ps, signal)


# RUNNING

def run(measure, argv=None):
    """Measure the run folder in $SIGNOFF_DIR (or the first argument) and print figures."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    name = Path(sys.argv[0]).stem
    if not folder:
        print(f"{name}: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except InputError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    return 0
