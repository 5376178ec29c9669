#!/usr/bin/env python3
"""Summing-node coupling in the extracted core, in fF.

For each summing node, the coupling on the CS side minus that on the CF side (the output counted
with CF); and for each clock that switches after phi1a has isolated the summing nodes (p1 falls,
p2 rises), its coupling to sumn minus that to sump, which the hold turns into an offset of
1.8 V times the difference over CF.

The same figures on the stage extracted whole: with --inner PREFIX (xcore_ for tayres, flat), the
core's own nets carry the prefix of its instance, and the stage's nets (botp, outp, p1, p2) none.
"""
import os
import re
import sys

SIDES = {
    "sumn": ({"botp"}, {"fbp", "outp"}),
    "sump": ({"botm"}, {"fbm", "outm"}),
}
LATE_CLOCKS = ("p1", "p2")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnum])?f?", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def take_option(args, flag):
    """Removes FLAG and its value from args and returns the value, or None where args has no FLAG."""
    if flag not in args:
        return None
    at = args.index(flag)
    if at + 1 >= len(args):
        raise ValueError(f"{flag} needs a value")
    value = args[at + 1]
    del args[at:at + 2]
    return value


def stale(committed, extracted):
    """Largest difference of one capacitance between two readings, either way, in their unit."""
    return max(abs(committed.get(k, 0.0) - extracted.get(k, 0.0)) for k in set(committed) | set(extracted))


def lines_of(path, cell):
    lines = []
    with open(path) as netlist:
        for line in netlist:
            line = line.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)

    # only the cell's own subcircuit, where the netlist has one
    inside = None
    body = []
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            inside = fields[1] if len(fields) > 1 else ""
        elif fields[0].lower() == ".ends":
            inside = None
        elif inside == cell:
            body.append(line)
    has_cell = any(l.split()[0].lower() == ".subckt" and l.split()[1:2] == [cell] for l in lines)
    return body if has_cell else lines


def couplings_of(path, cell="core", inner=""):
    def net(name):
        return name[len(inner):] if inner and name.startswith(inner) else name

    couplings = {}
    for line in lines_of(path, cell):
        fields = line.split()
        if fields[0][0] in "cC" and len(fields) >= 4:
            pair = frozenset(net(name) for name in fields[1:3])
            couplings[pair] = couplings.get(pair, 0.0) + value(fields[3]) * 1e15
    return couplings


def balance(couplings):
    results = {}
    for node, (cs_nets, cf_nets) in SIDES.items():
        touching = {pair: c for pair, c in couplings.items() if node in pair}
        if not touching:
            raise ValueError(f"{node} has no capacitance")

        def side(nets):
            return sum(c for pair, c in touching.items() if len(pair) == 2 and pair - {node} <= nets)

        results[node] = (side(cs_nets), side(cf_nets), sum(touching.values()))
    return results


def clocks(couplings):
    nets = set().union(*couplings) if couplings else set()
    results = {}
    for clock in LATE_CLOCKS:
        if clock not in nets:
            raise ValueError(f"clock {clock} has no capacitance")
        results[clock] = tuple(couplings.get(frozenset({node, clock}), 0.0) for node in ("sumn", "sump"))
    return results


def worst_clock(results):
    return max(abs(sumn - sump) for sumn, sump in results.values())


def main(argv):
    arguments = list(argv[1:])
    try:
        inner = take_option(arguments, "--inner") or ""
    except ValueError as error:
        print(f"coupling: {error} (a prefix)", file=sys.stderr)
        return 1
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST", "build/extracted/core.spice")
    try:
        couplings = couplings_of(path, inner=inner)
        results = balance(couplings)
        late = clocks(couplings)
    except OSError as error:
        print(f"coupling: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"coupling: {path}: {error}", file=sys.stderr)
        return 1
    for node, (cs, cf, total) in results.items():
        print(f"{node}: CS side {cs:.3f} fF, CF side {cf:.3f} fF, difference {cs - cf:+.3f} fF")
    for clock, (sumn, sump) in late.items():
        print(f"{clock}: to sumn {sumn:.3f} fF, to sump {sump:.3f} fF, difference {sumn - sump:+.3f} fF")
    for node, (cs, cf, total) in results.items():
        print(f"{node}_imbalance_ff = {abs(cs - cf):.4f}")
        print(f"{node}_wiring_ff = {total:.3f}")
    print(f"clock_imbalance_ff = {worst_clock(late):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
