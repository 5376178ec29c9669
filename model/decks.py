import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


class Corner:
    # the corner that signoff hands a command bench, from its environment

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.seed = int(environ.get("SIGNOFF_SEED") or 1)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def cells(self):
        return subckt_names(self.netlist.read_text())

    def header_params(self):
        return [line for line in self.header.read_text().splitlines() if line.lower().startswith(".param")]


def subckt_names(text):
    return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def resolve(name, folder):
    for base in (folder, ROOT):
        path = (base / name).resolve()
        if path.is_file():
            return path
    raise SimulationError(f"cannot find included file {name} from {folder}")


def inline(path, cells, lines):
    # copy a SPICE file with its includes, dropping .lib calls and the subcircuits that the netlist holds
    skipping = False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            skipping = keyword != ".ends"
            continue
        if keyword == ".subckt" and words[1].lower() in cells:
            skipping = True
        elif keyword == ".lib":
            continue
        elif keyword == ".include":
            inline(resolve(words[1].strip("'\""), path.parent), cells, lines)
        elif keyword == ".end":
            continue
        else:
            lines.append(line)


def compose(deck, corner, params=()):
    # A deck as signoff runs it: the corner's header and netlist, the deck, then the corner's parameters
    deck = resolve(deck, ROOT)
    text = deck.read_text().splitlines()
    body = []
    inline(deck, corner.cells(), body)
    lines = [text[0], f".include {corner.header}", f".include {corner.netlist}"] + body[1:]
    lines.append(f".param vdd={corner.vdd}")
    lines += corner.header_params()
    lines += [f".param {name}={value}" for name, value in params]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(bench, corner, deck=None, params=()):
    # runs one bench deck at the corner in its own folder and returns its figures and log
    folder = corner.folder / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(compose(deck or f"benches/{bench}.sp", corner, params))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line)]
    if status != 0 or errors:
        reason = errors[0] if errors else f"ngspice exit status {status}"
        raise SimulationError(f"{bench}: {reason}; see {folder / 'run.log'}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{bench}: unreadable figure in '{line.strip()}'") from None
    return figures, text
