import math
import re
from pathlib import Path

import numpy as np

from model.decks import ROOT

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
TOKEN = re.compile(r"(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkg])?(?![A-Za-z_0-9])|([A-Za-z_][A-Za-z0-9_]*)", re.IGNORECASE)


class StimulusError(ValueError):
    pass


def value(text, params):
    # A SPICE number or {expression} of known parameters, in SI units
    text = text.strip().strip("{}'\"")

    def number(match):
        if match.group(3):
            if match.group(3).lower() not in params:
                raise StimulusError(f"unknown parameter {match.group(3)} in '{text}'")
            return repr(params[match.group(3).lower()])
        return repr(float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1))

    python = TOKEN.sub(number, text)
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", python):
        raise StimulusError(f"cannot evaluate '{text}'")
    return float(eval(python))


def lines(path):
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def params(path, known=None):
    known = dict(known or {})
    for line in lines(path):
        words = line.split(None, 1)
        if words[0].lower() == ".param":
            for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", words[1]):
                known[name.lower()] = value(text, known)
    return known


def source(path, name, known):
    # the arguments of a source's pulse, pwl or dc value
    for line in lines(path):
        words = line.split()
        if words[0].lower() == name:
            rest = " ".join(words[3:])
            match = re.match(r"(pulse|pwl)\s*\((.*)\)", rest, re.IGNORECASE)
            if match:
                arguments = re.findall(r"\{[^}]*\}|'[^']*'|[^\s{}']+", match.group(2))
                return [value(argument, known) for argument in arguments]
            return [value(words[3], known)]
    raise StimulusError(f"no source {name} in {path}")


class Harness:
    # the clocks and references that every whole-stage bench shares

    def __init__(self, path=ROOT / "benches" / "clocks.spice"):
        self.path = path
        self.params = params(path, {"vdd": 1.8})
        self.period = self.params["tper"]
        self.refp = source(path, "vrefp_src", self.params)[0]
        self.refm = source(path, "vrefm_src", self.params)[0]

        # 50% points of the bench clocks within a period
        self.phi1a_falls = self.fall("vphi1a_src")
        self.phi2_rises = self.rise("vphi2_src")
        self.phi2a_falls = self.fall("vphi2a_src")

    def pulse(self, name):
        low, high, delay, rise, fall, width, period = source(self.path, name, self.params)[:7]
        if not math.isclose(period, self.period):
            raise StimulusError(f"{name} has a period of {period} s, not {self.period} s")
        return delay, rise, fall, width

    def rise(self, name):
        delay, rise, fall, width = self.pulse(name)
        return delay + rise / 2

    def fall(self, name):
        delay, rise, fall, width = self.pulse(name)
        return delay + rise + width + fall / 2

    @property
    def reference(self):
        return self.refp - self.refm

    @property
    def hold(self):
        return self.phi2a_falls - self.phi2_rises


def pwl(path, name, known):
    points = source(path, name, known)
    if len(points) < 4 or len(points) % 2:
        raise StimulusError(f"{name} in {path} is no pwl")
    times, values = points[0::2], points[1::2]
    return lambda time: np.interp(time, times, values)
