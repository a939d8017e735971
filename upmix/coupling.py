"""Coupling of the switch gates, NAND inputs and sense drains to out_p and out_n, from the extracted mixer_core's capacitors."""

import itertools
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
GATES = ("ga_n", "gb_n")
INPUTS = (("t", "c"), ("tdn", "cdn"))
OUTPUTS = ("out_p", "out_n")
SENSES = ("sense_a", "sense_b")


class CouplingError(ValueError):
    """A netlist that cannot give the coupling terms."""


def value(text):
    """A SPICE number with an optional scale suffix (1.2e-15, 1.2f, 3meg)."""
    found = NUMBER.match(text.lower())
    if not found:
        raise CouplingError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def net(name):
    """The net that a node belongs to: rc extraction splits a net into pieces named NET__N."""
    return re.sub(r"__\d+$", "", name)


def cards(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_netlist(path, cell="mixer_core"):
    """Capacitance in fF between each pair of nets, and every net that the netlist names, inside the
    subcircuit cell, or in the whole file when it has no such subcircuit."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: cannot read the netlist ({error})") from None

    lines = cards(text)
    names = [card.split()[1] for card in lines if card.lower().startswith(".subckt ")]
    inside = cell not in names
    coupling, nets, count = defaultdict(float), set(), 0
    for card in lines:
        fields = card.split()
        head = fields[0].lower()
        if head == ".subckt":
            inside = fields[1] == cell
            if inside:
                nets.update(net(name) for name in fields[2:] if "=" not in name)
        elif head == ".ends":
            inside = cell not in names
        elif not inside:
            continue
        elif head[0] == "c" and len(fields) >= 4:
            first, second = net(fields[1]), net(fields[2])
            nets.update((first, second))
            if first != second:
                coupling[frozenset((first, second))] += value(fields[3]) * 1e15
            count += 1
        elif head[0] in "xmrdq":
            nodes = list(itertools.takewhile(lambda field: "=" not in field, fields[1:]))
            nets.update(net(name) for name in nodes[:-1])
    if not count:
        raise CouplingError(f"{path}: no capacitors, so this is not an extracted netlist")
    return coupling, nets


def imbalance(coupling, source):
    """C(source, out_p) - C(source, out_n) in fF. Magic writes no capacitor under its threshold, so an absent pair is zero."""
    return coupling.get(frozenset((source, OUTPUTS[0])), 0.0) - coupling.get(frozenset((source, OUTPUTS[1])), 0.0)


def terms(coupling, nets):
    """The gate term (A against B) and the input term of larger magnitude (t against c, tdn against cdn)."""
    missing = [name for name in (*GATES, *itertools.chain(*INPUTS), *OUTPUTS) if name not in nets]
    if missing:
        raise CouplingError(f"the netlist has no net {', '.join(missing)}")
    gate = imbalance(coupling, GATES[0]) - imbalance(coupling, GATES[1])
    inputs = [imbalance(coupling, a) - imbalance(coupling, b) for a, b in INPUTS]
    return gate, max(inputs, key=abs)


def senses(coupling, nets):
    """C(sense, out) in fF for each sense drain and output, named like sense_a_out_p. A netlist drawn
    before the sense fingers has no sense nets, and gives nothing here rather than zeros."""
    return {
        f"{sense}_{output}": coupling.get(frozenset((sense, output)), 0.0)
        for sense in SENSES if sense in nets
        for output in OUTPUTS
    }


def main(arguments):
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit("coupling: give the extracted netlist, or run under signoff, which sets SIGNOFF_NETLIST")
    try:
        coupling, nets = read_netlist(path)
        gate, inputs = terms(coupling, nets)
    except CouplingError as error:
        sys.exit(f"coupling: {error}")
    print(f"gate_coupling_ff = {gate:.4f}")
    print(f"input_coupling_ff = {inputs:.4f}")
    for name, capacitance in senses(coupling, nets).items():
        print(f"{name}_ff = {capacitance:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
