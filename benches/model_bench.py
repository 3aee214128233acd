#!/usr/bin/env python3
"""Model bench: the model's parameters from one ngspice run of the static circuit, then the Verilator model."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "pailine_bench"
STATIC = ROOT / "benches" / "static.inc"
STATIC_CELLS = ROOT / "build" / "static" / "cells.inc"
DRIVE = ROOT / "benches" / "drive.inc"
MODEL_SOURCES = [ROOT / "model" / "pailine_model.sv", ROOT / "model" / "pailine_bench.sv", ROOT / "rtl" / "lane_map.sv"]
WIRING_SOURCES = [ROOT / "circuits" / "pailine.sp", ROOT / "circuits" / "dac_cell.sp", ROOT / "benches" / "static_cells.py"]

LOAD_OHM = 50.0
RETURN_STEP_V = 0.02
TONE_CYCLES = 487
TONE_SYMBOLS = 4096
CENTRED_ORDER = 13
ORDERS = 27
CELLS = (1, 2, 3)
SIGNALS = ["vdd", "outp", "outn", "vbn", "vtail", "vcg", "vcas"]
SIGNALS += [f"tap{cell}{side}" for cell in CELLS for side in "pn"]
CURRENTS = [f"vsense{cell}{side}" for cell in CELLS for side in "pn"]
HOLD_POINTS = 2                # sweep points a step of the code is held, maxord + 1
CODE_POINTS = (63 * 6 + 1) * HOLD_POINTS   # six steps a code, as benches/static.inc schedules them

# Codes that switch each lane alone, by lane_map index 3 (k-1) + i: weight 16, 4, 1 for i = 0, 1, 2.
# Codes 2, 8 and 32 switch cells 1 and 3 together, and each cell's own ammeter separates them.
LANE_CODES = [32, 8, 2, 16, 4, 1, 32, 8, 2]


class BenchError(Exception):
    pass


def section_delay(path=DRIVE):
    """t_d in seconds, as the whole-circuit benches delay each cell's inputs."""
    match = re.search(r"^\.param t_d = ([0-9.]+)p$", Path(path).read_text(), re.M)
    if not match:
        raise BenchError(f"{path}: no '.param t_d = ...p' line")
    return float(match.group(1)) * 1e-12


# DECK

def inline(path, seen=()):
    """The text of a project file with its $ROOT includes read in."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(?i)\s*\.include\s+['\"]?\$ROOT/(\S+?)['\"]?\s*$", line)
        lines += inline(ROOT / match[1], (*seen, path)).splitlines() if match else [line]
    return "\n".join(lines) + "\n"


def deck(header, netlist):
    saved = " ".join([f"v({name})" for name in SIGNALS] + [f"i({name})" for name in CURRENTS] + ["v(code)"])
    last = CODE_POINTS + HOLD_POINTS - 1
    return f"""model: lane currents, output conductance and line of the static circuit
.include "{header}"
.include "{netlist}"
{inline(STATIC)}
* CODE AND LOAD RETURN
* The codes follow the schedule of benches/static.inc. After code 63 the load return rises by
* {RETURN_STEP_V * 1e3:g} mV in the same sweep, because a new DC analysis at 0 C from scratch can land on a
* wrong bias (vcas 0.11 V low at ss_cold).
vsweep sweep 0 dc 0
bcode code 0 v = min(code_at(held(v(sweep))), 63)
bret ret vdd v = {RETURN_STEP_V} * u(v(sweep) - {CODE_POINTS - 0.5})
.options maxord=1

* LOADS
rloadp outp ret {LOAD_OHM:g}
rloadn outn ret {LOAD_OHM:g}
.save {saved} v(ret)

.control
set wr_singlescale
set wr_vecnames
let finished = 0
dc vsweep 0 {last} 1
let finished = length(v(code)) ge {last + 1}
wrdata codes.txt {saved} v(ret)
if not finished
  echo "model: the analysis did not reach its end"
  quit 1
end
echo "model: analysis finished"
rusage totalcputime
quit 0
.endc
.end
"""


# READING THE RUN

def read_table(path):
    """Columns of a wrdata file with one scale, by name."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name}: unreadable line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path.name}: rows do not match its {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch"):
        if key in table:
            return table[key]
    raise BenchError(f"no column {name}")


def whole_codes(table):
    """Each whole code 0 to 63 at the last point of its hold, with the load return at rest."""
    code, rise = column(table, "code"), column(table, "ret") - column(table, "vdd")
    rows = []
    for value in range(64):
        held = np.flatnonzero((np.abs(code - value) < 1e-6) & (np.abs(rise) < 1e-6))
        if len(held) == 0:
            raise BenchError("the sweep did not reach every whole code")
        rows.append(held[-1])
    return {name: column(table, name)[rows] for name in SIGNALS + CURRENTS}


def return_step(table):
    """Code 63 before and after the load return rises, each signal as a vector of two."""
    code, rise = column(table, "code"), column(table, "ret") - column(table, "vdd")
    rows = []
    for level in (0.0, RETURN_STEP_V):
        held = np.flatnonzero((np.abs(code - 63) < 1e-6) & (np.abs(rise - level) < 1e-6))
        if len(held) == 0:
            raise BenchError(f"the sweep holds no point at code 63 with the return {level * 1e3:g} mV up")
        rows.append(held[-1])
    return {name: column(table, name)[rows] for name in SIGNALS + CURRENTS}


def check_bias(codes):
    limits = {"vbn": 0.5, "vtail": 0.3, "vcg": 0.8, "vcas": 2.0}
    for name, least in limits.items():
        if np.min(codes[name]) <= least:
            raise BenchError(f"the bias failed ({name} at {np.min(codes[name]):.3f} V)")


# PARAMETERS

def parameters(codes, stepped):
    """The model's parameters from the currents and voltages at whole codes and after the return step."""
    supply = float(np.mean(codes["vdd"]))

    # OUTPUT CONDUCTANCE
    # The load return rises, every tap follows, and each cell's current moves by g dV. Half of
    # a cell's conductance is placed on each side.
    conductance = []
    for cell in CELLS:
        current = sum(stepped[f"vsense{cell}{side}"] for side in "pn")
        voltage = sum(stepped[f"tap{cell}{side}"] for side in "pn") / 2
        if abs(voltage[1] - voltage[0]) < 1e-4:
            raise BenchError("the return step did not move the taps")
        conductance.append((current[1] - current[0]) / (voltage[1] - voltage[0]) / 2)

    # LANE CURRENTS
    # Each side's current referred to the supply (Norton), then half the change of a cell's
    # differential current from code 0 to the code that switches the lane.
    lanes = []
    for lane, code in enumerate(LANE_CODES):
        cell = lane // 3 + 1
        norton = {side: codes[f"vsense{cell}{side}"] + conductance[cell - 1] * (supply - codes[f"tap{cell}{side}"])
                  for side in "pn"}
        differential = norton["n"] - norton["p"]
        lanes.append((differential[code] - differential[0]) / 2)

    # LINE
    # The p side carries every unit at code 0 and the n side at code 63, so each side is read there.
    terminations, sections = [], []
    for side, code in (("p", 0), ("n", 63)):
        load = (supply - codes[f"out{side}"][code]) / LOAD_OHM
        taps = [codes[f"vsense{cell}{side}"][code] for cell in CELLS]
        flow = [sum(taps) - load]                      # rightward through section 0
        for tap in taps:
            flow.append(flow[-1] - tap)
        voltages = [supply] + [codes[f"tap{cell}{side}"][code] for cell in CELLS] + [codes[f"out{side}"][code]]
        resistances = [(voltages[index] - voltages[index + 1]) / flow[index] for index in range(1, 4)]

        # Section 0 ends inside output_line, so it is taken as the mean of the other three, which
        # hold the same resistor. The model needs only its sum with R_T, which is measured.
        first = float(np.mean(resistances))
        terminations.append((voltages[0] - voltages[1]) / flow[0] - first)
        sections.append([first] + resistances)
    section = list(np.mean(sections, axis=0))

    values = {
        "lane_current_a": lanes,
        "output_conductance_s": conductance,
        "section_delay_s": [section_delay()],
        "termination_ohm": terminations,
        "section_ohm": section,
        "load_ohm": [LOAD_OHM],
    }
    for name, numbers in values.items():
        if not all(math.isfinite(float(number)) for number in numbers):
            raise BenchError(f"the parameter {name} is not finite")
    return values


def parameter_text(values):
    return "".join(f"{name} " + " ".join(f"{float(number):.12e}" for number in numbers) + "\n"
                   for name, numbers in values.items())


# MODEL OUTPUT

def read_model(text):
    static = np.full((ORDERS, 64), np.nan)
    step, tone = [], []
    done = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "-":
            continue
        try:
            if words[0] == "static" and len(words) == 4:
                static[int(words[1]), int(words[2])] = float(words[3])
            elif words[0] == "step" and len(words) == 3:
                step.append((float(words[1]), float(words[2])))
            elif words[0] == "tone" and len(words) == 4:
                tone.append((int(words[1]), int(words[2]), float(words[3])))
            elif words == ["done"]:
                done = True
            else:
                raise ValueError(line)
        except (ValueError, IndexError):
            raise BenchError(f"unreadable model line: {line}") from None
    if not done:
        raise BenchError("the model did not finish")
    if np.isnan(static).any():
        raise BenchError("the model left static levels out")
    if len(tone) != TONE_SYMBOLS or [symbol for symbol, _, _ in tone] != list(range(TONE_SYMBOLS)):
        raise BenchError("the model's tone is short or out of order")
    if len(step) < 2:
        raise BenchError("the model's step is missing")
    return static, np.array(step), np.array(tone)


# FIGURES

def lsb_of(levels):
    lsb = (levels[63] - levels[0]) / 63
    if not lsb > 0:
        raise BenchError("code 63 does not sit above code 0")
    return lsb


def error_lsb(model, transistors):
    """Largest |model - transistors| at any code, in LSB of the transistors' end-point line."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.shape != (64,) or transistors.shape != (64,):
        raise BenchError("error_lsb needs 64 levels from each")
    return float(np.max(np.abs(model - transistors)) / lsb_of(transistors))


def inl_best_order_lsb(static, centred=CENTRED_ORDER):
    """INL against the centred order's end-point line, after the best order for each code."""
    static = np.asarray(static, float)
    line = static[centred, 0] + lsb_of(static[centred]) * np.arange(64)
    inl = np.abs(static - line) / lsb_of(static[centred])
    return float(np.max(np.min(inl, axis=0)))


def sfdr_dbc(levels, cycles=TONE_CYCLES):
    """SFDR of a coherent tone: the fundamental's bin against the largest other bin above DC."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or len(levels) < 4 * cycles or not np.all(np.isfinite(levels)):
        raise BenchError("the tone record is short or not finite")
    power = np.abs(np.fft.rfft(levels - np.mean(levels))) ** 2
    fundamental = power[cycles]
    spurs = np.delete(power[1:], cycles - 1)
    if not fundamental > 0:
        raise BenchError("the tone has no fundamental")
    return float(10 * np.log10(fundamental / max(np.max(spurs), fundamental * 1e-30)))


def clean_step(samples, before, after, tolerance=1e-9):
    """True when the level goes from before to after in one change, with nothing in between."""
    levels = np.asarray(samples, float)
    if len(levels) < 2 or abs(levels[0] - before) > tolerance or abs(levels[-1] - after) > tolerance:
        return False
    changes = np.count_nonzero(np.abs(np.diff(levels)) > tolerance)
    outside = np.any((levels < min(before, after) - tolerance) | (levels > max(before, after) + tolerance))
    return changes == 1 and not outside


# RUN

def stale(target, sources):
    return not target.exists() or any(source.stat().st_mtime > target.stat().st_mtime for source in sources)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).exists():
            raise BenchError(f"{name} names no file")
    for target, sources in ((MODEL, MODEL_SOURCES), (STATIC_CELLS, WIRING_SOURCES)):
        if stale(target, sources):
            raise BenchError(f"{target.relative_to(ROOT)} is missing or older than its sources; run make all")
    return Path(os.environ["SIGNOFF_DIR"])


def run():
    folder = environment()
    corner, seed = os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_SEED", "")

    # TRANSISTORS
    path = folder / "model_deck.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1380)
    # Named run.log as a deck's log is, so that tools/runtimes.py finds its time
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "model: analysis finished" not in done.stdout:
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {folder / 'run.log'}")
    table = read_table(folder / "codes.txt")
    codes, stepped = whole_codes(table), return_step(table)
    check_bias(codes)
    transistors = codes["outp"] - codes["outn"]

    # MODEL
    values = parameters(codes, stepped)
    (folder / "model_parameters.txt").write_text(parameter_text(values))
    done = subprocess.run([str(MODEL), f"+parameters={folder / 'model_parameters.txt'}"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    (folder / "model_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model failed (exit {done.returncode}); see model_run.log")
    static, step, tone = read_model(done.stdout)

    # FIGURES
    if not clean_step(step[:, 1], static[CENTRED_ORDER, 31], static[CENTRED_ORDER, 32]):
        raise BenchError("the model's step from code 31 to 32 is not one clean step")
    figures = {
        "error_lsb": error_lsb(static[CENTRED_ORDER], transistors),
        "sfdr_dbc": sfdr_dbc(tone[:, 2]),
        "inl_best_order_lsb": inl_best_order_lsb(static),
    }
    sample = f"mismatch sample {seed}" if seed else "nominal models"
    extracted = "output_core, extracted" in Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    core = "the extracted output_core" if extracted else "output_core's schematic"
    print(f"model: figures from the timed real-number model (Verilator) with the parameters of {corner}, "
          f"{sample}, taken from ngspice with {core}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    try:
        return run()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
