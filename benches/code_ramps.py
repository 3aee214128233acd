#!/usr/bin/env python3
"""Print the PWL points of the linearity staircase's code source (vcode in benches/linearity.sp)."""
import sys

CODES = 64
HOLD_NS = 36
RAMP_NS = 6
CORNER_NS = 0.5


def points():
    pairs = [(0, 0)]
    for code in range(1, CODES):
        start = code * HOLD_NS - RAMP_NS
        steps = round(RAMP_NS / CORNER_NS)
        for step in range(steps + 1):
            pairs.append((start + step * CORNER_NS, code - 1 + step / steps))
    return pairs


def tokens():
    return [word for time, code in points() for word in (f"{time:g}n", f"{code:g}")]


def main():
    words = tokens()
    lines, line = [], "vcode code 0 pwl("
    for word in words:
        if len(line) + len(word) + 1 > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line + ")")
    print("\n".join(lines).replace("pwl( ", "pwl(\n+ ", 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
