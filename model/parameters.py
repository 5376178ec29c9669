import math
import re
from dataclasses import dataclass, field

import numpy as np

from model import decks
from model.stimulus import value

MIM = "sky130_fd_pr__cap_mim_m3_1"
SIDES = {"sumn": "p", "sump": "m"}
SWING_LEVELS = (100, 200, 300, 400, 500, 600)


class ParameterError(RuntimeError):
    pass


@dataclass
class Capacitors:
    sampling: float
    feedback: float
    parasitic: float
    units: dict = field(default_factory=dict)

    @property
    def gain(self):
        return self.sampling / self.feedback

    @property
    def beta(self):
        return self.feedback / (self.sampling + self.feedback + self.parasitic)

    @property
    def summing_node(self):
        return self.sampling + self.feedback + self.parasitic


@dataclass
class Parameters:
    capacitors: Capacitors
    swing: np.ndarray
    ota_input: np.ndarray
    gm: float = math.nan
    tau: float = math.nan
    slew: float = math.nan
    clock_delay: float = math.nan
    lead: float = math.nan
    offset: float = math.nan
    noise_sampling: float = math.nan
    noise_hold: float = math.nan

    @property
    def aperture(self):
        # lag of the charge on CS behind the bottom plate through the OTA's unity-feedback output, printed
        # as an estimate only: the model samples at the lead that the aperture bench measures
        return self.capacitors.summing_node / self.gm


def figure(figures, bench, name):
    if name not in figures:
        raise ParameterError(f"the {bench} bench printed no {name}")
    return figures[name]


def worst(*values):
    # the least of values that must all be present, such as the slew rates of the two signs
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise ParameterError(f"cannot pick the worst of {values}")
    return min(values)


# capacitors of the stage

def subcircuits(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells, name = {}, None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name].append(words)
    return cells


def capacitor_lists(text):
    # MIM units and plain capacitors of the cell that holds the summing nodes: the extracted core, else caps
    cells = subcircuits(text)
    for name in ("core", "caps"):
        body = cells.get(name, [])
        units = [words for words in body if words[0][0] in "xX" and len(words) > 3 and words[3].lower() == MIM]
        if any(words[1].lower() in SIDES for words in units):
            plain = [words for words in body if words[0][0] in "cC" and len(words) >= 4]
            return name, units, plain
    raise ParameterError("the netlist holds no MIM on a summing node, in core or caps")


def unit_size(words):
    sizes = dict(re.findall(r"(\w+)=(\S+)", " ".join(words[4:])))
    try:
        return round(float(sizes["w"]), 4), round(float(sizes["l"]), 4)
    except (KeyError, ValueError):
        raise ParameterError(f"MIM without w and l: {' '.join(words)}") from None


def capacitors(text, unit_capacitance, input_capacitance):
    # CS, CF and the rest of each summing node, the two sides averaged
    cell, units, plain = capacitor_lists(text)
    sides = []
    for node, side in SIDES.items():
        own = {"bot" + side: "sampling", "fb" + side: "feedback", "out" + side: "feedback"}
        total = {"sampling": 0.0, "feedback": 0.0, "parasitic": input_capacitance}
        counts = {"sampling": 0, "feedback": 0}
        for words in units:
            top, bottom = words[1].lower(), words[2].lower()
            if top != node:
                continue
            part = own.get(bottom)
            if part is None:
                raise ParameterError(f"MIM from {node} to {bottom} in {cell}")
            total[part] += unit_capacitance(unit_size(words))
            counts[part] += 1
        for words in plain:
            nets = (words[1].lower(), words[2].lower())
            if node not in nets:
                continue
            other = nets[1] if nets[0] == node else nets[0]
            capacitance = value(words[3], {})
            if other in SIDES:
                total["parasitic"] += 2 * capacitance
            else:
                total[own.get(other, "parasitic")] += capacitance
        if not counts["sampling"] or not counts["feedback"]:
            raise ParameterError(f"{node} in {cell} lacks CS or CF units: {counts}")
        sides.append((total, counts))
    mean = {part: sum(total[part] for total, _ in sides) / 2 for part in ("sampling", "feedback", "parasitic")}
    return Capacitors(mean["sampling"], mean["feedback"], mean["parasitic"],
                      units={node: counts for node, (_, counts) in zip(SIDES, sides)})


# block benches

def unit_capacitances(corner):
    known = {}

    def unit(size):
        if size not in known:
            width, length = size
            figures, _ = decks.run(f"mim_{width}x{length}".replace(".", "p"), corner, "benches/mim.sp",
                                   params=[("w", width), ("l", length)])
            known[size] = figure(figures, "mim", "unit_ff") * 1e-15
            if not known[size] > 0:
                raise ParameterError(f"the mim bench gives {known[size]} F for a {width} x {length} um unit")
        return known[size]
    return unit


def ota(corner):
    figures, _ = decks.run("ota", corner)
    swing, inputs = [0.0], [0.0]
    for level in SWING_LEVELS:
        for sign, prefix in ((1, "p"), (-1, "m")):
            swing.append(sign * level / 1000)
            inputs.append(figure(figures, "ota", f"input_uv_{prefix}{level}") * 1e-6)
    order = np.argsort(swing)
    gm = figure(figures, "ota", "gm_ms") * 1e-3
    input_capacitance = figure(figures, "ota", "input_ff") * 1e-15
    return np.array(swing)[order], np.array(inputs)[order], gm, input_capacitance


def sampling_lead(figures):
    # how far ahead of the bench's phi1a fall the stage samples its input
    value = figure(figures, "aperture", "lead_ns")
    if not math.isfinite(value):
        raise ParameterError(f"the aperture bench gives a lead of {value} ns")
    return value * 1e-9


def measure(corner, benches=("ota", "loop", "step", "clkbuf", "aperture", "offset", "noise")):
    # every parameter of the model from the block benches at this corner
    swing, ota_input, gm, input_capacitance = ota(corner)
    caps = capacitors(corner.netlist.read_text(), unit_capacitances(corner), input_capacitance)
    parameters = Parameters(caps, swing, ota_input, gm=gm)

    if "loop" in benches:
        figures, _ = decks.run("loop", corner)
        parameters.tau = 1 / (2 * math.pi * figure(figures, "loop", "hold_ugf_mhz") * 1e6)
    if "step" in benches:
        figures, _ = decks.run("step", corner)
        parameters.slew = worst(figure(figures, "step", "slew_rise_v_per_ns"),
                                figure(figures, "step", "slew_fall_v_per_ns")) * 1e9
    if "clkbuf" in benches:
        figures, _ = decks.run("clkbuf", corner)
        parameters.clock_delay = figure(figures, "clkbuf", "delay_p1a_ns") * 1e-9
    if "aperture" in benches:
        figures, _ = decks.run("aperture", corner)
        parameters.lead = sampling_lead(figures)
    if "offset" in benches:
        figures, _ = decks.run("offset", corner)
        parameters.offset = figure(figures, "offset", "offset_mv") * 1e-3
    if "noise" in benches:
        figures, _ = decks.run("noise", corner)
        parameters.noise_sampling = figure(figures, "noise", "sample_own_mv") * 1e-3
        parameters.noise_hold = figure(figures, "noise", "hold_own_mv") * 1e-3
    return parameters
