import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import spectrum  # noqa: E402

RUNS = ROOT / "build" / "signoff"
OUTPUT = ROOT / "doc"

FSAMPLE = 5e6
PERIOD = 1 / FSAMPLE
HOLD_START = PERIOD / 2 + 5.25e-9
HOLD_END = PERIOD - 5e-9
PERIODS = 7
HELD = 0.49
SETTLE_LIMIT_MV = 0.98
STEP_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
STEP_HOLDS = (5, 6)

# the bench's print step of a two-hundred-and-fiftieth of the period caps the time step, which sets the least row count
STEP_LEAST_ROWS = round(PERIODS * 250)

RAMP_SAMPLES = 32
AGREEMENT_LIMIT_MV = 0.4
RECORD_LENGTH = 4096
CYCLES = 1965
NOISE_POINTS = 141
NOISE_LIMIT_MV = 0.3

FOOTERS = {
    "residue": "signoff sim signoff/tayres.toml agreement --corner tt, "
               "model and transistors (every block extracted); plot by doc/plots.py",
    "step": "signoff sim signoff/tayres.toml step --samples 0, every block extracted; plot by doc/plots.py",
    "spectrum": "signoff sim signoff/tayres.toml model --corner ss_hot, "
                "model with parameters from block benches at ss_hot; plot by doc/plots.py",
    "noise": "signoff sim signoff/tayres.toml noise --corner tt, "
             "core schematic plus extracted capacitance, other blocks extracted; "
             "plot by doc/plots.py",
}

FILES = {
    "residue": "residue_tt.png",
    "step": "step_settling.png",
    "spectrum": "model_spectrum.png",
    "noise": "noise_spectrum.png",
}


class InputError(Exception):
    pass


def shown(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except OSError as error:
        raise InputError(f"cannot read {shown(path)}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise InputError(f"cannot read {shown(path)}: {error}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: not a finite number: {text!r}")
    return value


NAMED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def named_numbers(path, names):
    found = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        match = NAMED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        value = number(text, f"{shown(path)}, line {line_number}")
        if name in found and found[name] != value:
            raise InputError(f"{shown(path)}: {name} is given twice, as {found[name]} and {value}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{shown(path)}: no line '{missing[0]} = ...'")
    return found


def read_table(path, columns):
    rows = []
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{shown(path)}, line {line_number}"
        if len(fields) != columns:
            raise InputError(f"{where}: {len(fields)} columns, not {columns}")
        rows.append([number(field, where) for field in fields])
    if not rows:
        raise InputError(f"{shown(path)}: no rows")
    return np.array(rows)


# residue against input

RAMP_LINE = re.compile(r"^sample (\d+) input (\S+) model (\S+) transistors (\S+)\s*$")


def load_residue():
    path = RUNS / "tayres.sim.agreement" / "spec" / "agreement" / "tt" / "command.log"
    rows = []
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.startswith("sample "):
            continue
        where = f"{shown(path)}, line {line_number}"
        match = RAMP_LINE.match(line)
        if not match:
            raise InputError(f"{where}: unreadable sample line: {line.strip()!r}")
        rows.append([int(match.group(1))] + [number(text, where) for text in match.groups()[1:]])

    if len(rows) != RAMP_SAMPLES:
        raise InputError(f"{shown(path)}: {len(rows)} sample lines, not {RAMP_SAMPLES}")
    indices = [row[0] for row in rows]
    if len(set(indices)) != len(indices):
        raise InputError(f"{shown(path)}: a sample is given twice")

    table = np.array(sorted(rows, key=lambda row: row[1]), dtype=float)
    vin, model, transistors = table[:, 1], table[:, 2], table[:, 3]
    difference_mv = (model - transistors) * 1e3
    rms_mv = named_numbers(path, ["rms_mv"])["rms_mv"]

    # the sample lines are rounded to 1 uV, which moves the recomputed rms by about as much
    recomputed = math.sqrt(np.mean(difference_mv**2))
    if abs(recomputed - rms_mv) > 0.01:
        raise InputError(f"{shown(path)}: rms_mv = {rms_mv} but the sample lines give {recomputed:.4f} mV")
    return vin, model, transistors, difference_mv, rms_mv


def broken(vin, residue):
    # a NaN between samples on either side of the decision keeps the line from drawing the jump
    jumps = np.flatnonzero(np.abs(np.diff(residue)) > 0.25) + 1
    return np.insert(vin, jumps, np.nan), np.insert(residue, jumps, np.nan)


def draw_residue(data):
    vin, model, transistors, difference_mv, rms_mv = data
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4), dpi=100,
                                          gridspec_kw={"height_ratios": [2, 1]})

    upper.plot(*broken(vin, model), "-", color="C0", label="model")
    upper.plot(vin, transistors, "o", color="C1", markersize=4, fillstyle="none", label="transistors")
    upper.set_ylabel("residue (V)")
    upper.set_title("Residue against input, typical corner", fontsize=10)
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(True, alpha=0.3)

    lower.plot(vin, difference_mv, ".-", color="C2")
    lower.axhline(0, color="black", linewidth=0.5)
    lower.set_title(f"model - transistors, rms_mv = {rms_mv:.3g} (limit {AGREEMENT_LIMIT_MV} mV)", fontsize=9)
    lower.set_xlabel("differential input (V)")
    lower.set_ylabel("difference (mV)")
    lower.grid(True, alpha=0.3)
    return figure


# step settling

def load_step():
    corners = {}
    for corner in STEP_CORNERS:
        folder = RUNS / "tayres.sim.step" / "spec" / "step" / corner
        path = folder / "step_output.txt"
        table = read_table(path, 2)
        time, output = table[:, 0], table[:, 1]

        if len(table) < STEP_LEAST_ROWS:
            raise InputError(f"{shown(path)}: {len(table)} rows, fewer than the {STEP_LEAST_ROWS} "
                             f"that a print step of a two-hundred-and-fiftieth of the period gives")
        if np.any(np.diff(time) <= 0):
            raise InputError(f"{shown(path)}: the time column does not increase")
        if abs(time[0]) > 1e-12 or abs(time[-1] - PERIODS * PERIOD) > 0.1e-9:
            raise InputError(f"{shown(path)}: runs from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                             f"not over {PERIODS} periods of {PERIOD * 1e9:.0f} ns")

        error_mv = named_numbers(folder / "run.log", ["error_mv"])["error_mv"]
        holds = {}
        for hold in STEP_HOLDS:
            start = hold * PERIOD + HOLD_START
            end = hold * PERIOD + HOLD_END
            ideal = HELD if hold % 2 == 0 else -HELD
            inside = (time >= start) & (time <= end)
            error = np.abs(output[inside] - ideal) * 1e3

            # error_mv is the worst of holds 3 to 6 at the same instant, so a larger value here
            # means that the file and the log are not from the same run
            final = abs(np.interp(end, time, output) - ideal) * 1e3
            if final > error_mv + 0.01:
                raise InputError(f"{shown(path)}: {final:.4f} mV at the end of hold {hold}, "
                                 f"more than the run's error_mv = {error_mv}")
            holds[hold] = (time[inside] - start, error, ideal > 0)
        corners[corner] = (holds, error_mv)
    return corners


def draw_step(corners):
    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=100)
    floor_mv = 1e-3

    for colour, (corner, (holds, error_mv)) in enumerate(corners.items()):
        for time, error, rising in holds.values():
            axes.plot(time * 1e9, np.maximum(error, floor_mv), color=f"C{colour}",
                      linestyle="-" if rising else "--", linewidth=1,
                      label=f"{corner}, error_mv = {error_mv:.3g}" if rising else None)

    axes.axhline(SETTLE_LIMIT_MV, color="black", linestyle=":", linewidth=1,
                 label=f"limit {SETTLE_LIMIT_MV} mV")
    axes.plot([], [], color="grey", linestyle="-", label="rising, to +0.49 V")
    axes.plot([], [], color="grey", linestyle="--", label="falling, to -0.49 V")

    axes.set_yscale("log")
    axes.set_xlim(0, 90)
    axes.set_ylim(0.01, 2000)
    axes.set_xlabel("time from the start of the hold (ns)")
    axes.set_ylabel("|output - ideal| (mV)")
    axes.set_title("Settling after full-scale steps, holds 5 and 6", fontsize=10)
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    axes.grid(True, which="both", alpha=0.3)
    return figure


# model output spectrum

def load_spectrum():
    folder = RUNS / "tayres.sim.model" / "spec" / "model" / "ss_hot"
    path = folder / "model_output.txt"
    try:
        samples = spectrum.read_record(path)
        if samples.size != RECORD_LENGTH:
            raise InputError(f"{shown(path)}: {samples.size} samples, not {RECORD_LENGTH}")
        frequency, dbfs = spectrum.spectrum_dbfs(samples, 1.0)
    except spectrum.RecordError as error:
        raise InputError(str(error)) from None

    peak = int(np.argmax(dbfs[1:])) + 1
    if peak != CYCLES:
        raise InputError(f"{shown(path)}: the largest bin is {peak}, not the input's bin {CYCLES}")
    sndr_db = named_numbers(folder / "command.log", ["sndr_db"])["sndr_db"]
    return frequency * FSAMPLE, dbfs, sndr_db


def draw_spectrum(data):
    frequency, dbfs, sndr_db = data
    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=100)
    floor_db = -140

    axes.plot(frequency / 1e6, np.maximum(dbfs, floor_db), color="C0", linewidth=0.6)
    axes.text(0.03, 0.95, f"sndr_db = {sndr_db:.1f}", transform=axes.transAxes, va="top",
              bbox={"facecolor": "white", "edgecolor": "grey"})
    axes.set_xlim(0, FSAMPLE / 2 / 1e6)
    axes.set_ylim(floor_db, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Model output spectrum, ss_hot, {RECORD_LENGTH} samples, "
                   f"input at {CYCLES}/{RECORD_LENGTH} of 5 MS/s", fontsize=10)
    axes.grid(True, alpha=0.3)
    return figure


# input-referred noise

def load_noise():
    folder = RUNS / "tayres.sim.noise" / "spec" / "noise" / "tt_temp_100"
    values = named_numbers(folder / "run.log",
                           ["sample_gain", "hold_gain", "sample_own_mv", "hold_own_mv", "input_mv"])

    phases = {}
    for phase in ("sample", "hold"):
        path = folder / f"noise_{phase}.txt"
        table = read_table(path, 2)
        frequency, density = table[:, 0], table[:, 1]
        gain = values[f"{phase}_gain"]

        if len(table) != NOISE_POINTS:
            raise InputError(f"{shown(path)}: {len(table)} rows, not {NOISE_POINTS}")
        if not (math.isclose(frequency[0], 1e3, rel_tol=1e-6)
                and math.isclose(frequency[-1], 1e10, rel_tol=1e-6)):
            raise InputError(f"{shown(path)}: runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                             "not 1 kHz to 10 GHz")
        if np.any(density <= 0):
            raise InputError(f"{shown(path)}: a density is zero or negative")
        if gain <= 0:
            raise InputError(f"{shown(folder / 'run.log')}: {phase}_gain = {gain} is not positive")
        phases[phase] = (frequency, density / gain * 1e9)
    return phases, values


def draw_noise(data):
    phases, values = data
    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=100)

    # the curves hold the load copy's and the bench's noise as well as the stage's own
    names = {"sample": "sampling", "hold": "hold"}
    for phase, (frequency, density) in phases.items():
        integrated_mv = math.sqrt(np.trapezoid(density**2, frequency)) * 1e-6
        axes.loglog(frequency, density, label=f"{names[phase]}, {integrated_mv:.3f} mV integrated, "
                                              f"{phase}_own_mv = {values[phase + '_own_mv']:.3g}")

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(r"input-referred density (nV/$\sqrt{\mathrm{Hz}}$)")
    axes.set_title(f"Input-referred noise, tt, 100 C, input_mv = {values['input_mv']:.3g} "
                   f"(limit {NOISE_LIMIT_MV} mV)", fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    return figure


PLOTS = {
    "residue": (load_residue, draw_residue),
    "step": (load_step, draw_step),
    "spectrum": (load_spectrum, draw_spectrum),
    "noise": (load_noise, draw_noise),
}


def save(figure, name):
    figure.text(0.01, 0.01, FOOTERS[name], fontsize=6, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # write beside the target and rename, so a failed save leaves no half-written image
    target = OUTPUT / FILES[name]
    temporary = target.with_name(f".{target.name}.partial")
    try:
        figure.savefig(temporary, dpi=100, format="png")
        os.replace(temporary, target)
    finally:
        temporary.unlink(missing_ok=True)
        plt.close(figure)
    return target


def main(arguments):
    names = list(dict.fromkeys(arguments)) or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        print(f"plots: unknown plot {unknown[0]!r}", file=sys.stderr)
        print(f"usage: doc/plots.py [{' '.join(PLOTS)}]", file=sys.stderr)
        return 2

    # every input is read before any image is written
    try:
        loaded = [(name, PLOTS[name][0]()) for name in names]
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for name, data in loaded:
        target = save(PLOTS[name][1](data), name)
        print(f"plots: wrote {shown(target)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
