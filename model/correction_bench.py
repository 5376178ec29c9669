import os
import re
import subprocess
import sys
from pathlib import Path

from model import pipeline

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [ROOT / "rtl" / "correction.sv"]
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)
SHOWN = 20
TIMEOUT = 600


class BenchError(RuntimeError):
    pass


def report(name, number):
    print(f"{name} = {number}", flush=True)


def simulate(testbench, folder, design=DESIGN, arguments=()):
    # compile and run one testbench in Icarus; the figures that it printed, by name
    binary = folder / f"{testbench}.vvp"
    sources = [str(path) for path in design] + [str(ROOT / "rtl" / f"{testbench}.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
    if built.returncode != 0 or not binary.exists():
        raise BenchError(f"iverilog failed on {testbench}:\n{built.stdout}{built.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{testbench} did not finish in {TIMEOUT} s") from None
    (folder / f"{testbench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"{testbench} failed (vvp exit {run.returncode}):\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    notes = [line for line in run.stdout.splitlines() if not FIGURE.match(line) and "$finish called" not in line]
    for line in notes[:SHOWN]:
        print(line)

    figures = {}
    for name, number in FIGURE.findall(run.stdout):
        if name in figures:
            raise BenchError(f"{testbench} printed {name} twice")
        figures[name] = int(number)
    return figures


def require(figures, names, testbench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{testbench} printed no {', '.join(missing)}")


def correction(folder, design=DESIGN):
    vin, digits, codes, offsets = pipeline.vectors()
    print(f"offsets: sh {offsets.sh * 1e3:.1f} mV, high {', '.join(f'{value * 1e3:.1f}' for value in offsets.high)} mV, "
          f"low {', '.join(f'{value * 1e3:.1f}' for value in offsets.low)} mV")
    path = folder / "correction_vectors.txt"
    pipeline.write_vectors(path, vin, digits, codes)

    figures = simulate("correction_tb", folder, design, [f"+vectors={path}"])
    require(figures, ("codes", "vectors", "failures"), "correction_tb")
    if figures["vectors"] != len(vin) or figures["codes"] != len(vin):
        raise BenchError(f"correction_tb compared {figures['codes']} codes of {figures['vectors']} vectors, "
                         f"not {len(vin)}")
    report("codes", figures["codes"])
    report("failures", figures["failures"])


def reset(folder, design=DESIGN):
    # a wrong cleared code counts its set bits into the row's figure beside the unknown ones
    figures = simulate("correction_reset_tb", folder, design)
    require(figures, ("edges", "unknown_seen", "uncleared_bits"), "correction_reset_tb")
    if figures["edges"] < 1:
        raise BenchError("correction_reset_tb checked no clock edge")
    report("edges", figures["edges"])
    report("unknown_seen", figures["unknown_seen"])
    report("uncleared_bits", figures["uncleared_bits"])
    report("unknown_bits", figures["unknown_seen"] + figures["uncleared_bits"])


COMMANDS = {"correction": correction, "reset": reset}


def main(arguments):
    if not arguments or arguments[0] not in COMMANDS:
        print(f"usage: python -m model.correction_bench {{{','.join(COMMANDS)}}} [DESIGN_FILE ...]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "correction").resolve()
    design = [Path(name).resolve() for name in arguments[1:]] or DESIGN
    try:
        folder.mkdir(parents=True, exist_ok=True)
        COMMANDS[arguments[0]](folder, design)
    except (BenchError, OSError) as error:
        print(f"correction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
