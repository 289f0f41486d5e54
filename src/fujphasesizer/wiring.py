"""Wiring capacitance reader."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

FIELD_COUNT = 4
PIECE_SEPARATOR = "__"
FEMTO = 1e15

# SPICE number with an optional scale suffix
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class WiringError(ValueError):
    """An extracted netlist or net that cannot be read."""


@dataclass(frozen=True)
class Capacitor:
    """One C element of the netlist."""

    name: str
    first: str
    second: str
    farads: float
    line_number: int


@dataclass(frozen=True)
class WiringNetlist:
    """Capacitors and net names of an extracted netlist."""

    path: Path
    capacitors: tuple
    nets: frozenset


# Names and numbers
def base_net(node):
    """Net of a node, with the piece suffix removed."""
    return node.partition(PIECE_SEPARATOR)[0]


def spice_number(word):
    """A SPICE number as a float."""
    match = NUMBER.match(word)
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    suffix = match[2].lower() if match[2] else None
    return float(match[1]) * SCALES[suffix]


# Netlist reader
def element_lines(text):
    """Element lines with continuations joined, each with its first line number."""
    lines = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"line {line_number}: continuation with no line before it")
            first_number, joined = lines[-1]
            lines[-1] = (first_number, f"{joined} {stripped[1:].strip()}")
            continue
        lines.append((line_number, stripped))
    return lines


def subcircuit_nodes(fields):
    """Nodes of an X line, before the subcircuit name and its parameters."""
    positional = [field for field in fields[1:] if "=" not in field]
    return positional[:-1]


def read_capacitor(fields, path, line_number):
    """One C element, checked."""
    if len(fields) != FIELD_COUNT:
        raise WiringError(
            f"{path}: line {line_number}: capacitor {fields[0]} has {len(fields)} fields, "
            f"expected {FIELD_COUNT} (name, two nodes, value)"
        )
    name, first, second, word = fields
    try:
        farads = spice_number(word)
    except ValueError as error:
        raise WiringError(f"{path}: line {line_number}: capacitor {name}: {error}") from None
    if not math.isfinite(farads):
        raise WiringError(f"{path}: line {line_number}: capacitor {name}: value {word!r} is not finite")
    if farads < 0:
        raise WiringError(f"{path}: line {line_number}: capacitor {name}: negative value {word!r}")
    return Capacitor(name, first, second, farads, line_number)


def read_netlist(path):
    """Read the wiring capacitors of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: netlist not found")
    try:
        lines = element_lines(path.read_text(errors="replace"))
    except ValueError as error:
        raise WiringError(f"{path}: {error}") from None

    # Collect capacitors and device nodes
    capacitors = []
    nets = set()
    for line_number, line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "C":
            capacitor = read_capacitor(fields, path, line_number)
            capacitors.append(capacitor)
            nets.update((base_net(capacitor.first), base_net(capacitor.second)))
        elif kind == "X":
            nets.update(base_net(node) for node in subcircuit_nodes(fields))

    if not capacitors:
        raise WiringError(f"{path}: no C lines, so there is no wiring capacitance to read")
    return WiringNetlist(path=path, capacitors=tuple(capacitors), nets=frozenset(nets))


# Net totals
def check_net(netlist, net):
    """Reject a net that the netlist does not name."""
    if net in netlist.nets:
        return
    hint = ""
    if PIECE_SEPARATOR in net:
        hint = f"; name the net without its piece suffix, as {base_net(net)}"
    raise WiringError(f"{netlist.path}: net {net} appears in no C or X line{hint}")


def couplings_ff(netlist, net):
    """Capacitance from a net to every other net, in fF."""
    check_net(netlist, net)
    couplings = {}
    for capacitor in netlist.capacitors:
        first, second = base_net(capacitor.first), base_net(capacitor.second)

        # Skip capacitors inside the net
        if first == second:
            continue
        if net == first:
            other = second
        elif net == second:
            other = first
        else:
            continue
        couplings[other] = couplings.get(other, 0.0) + capacitor.farads * FEMTO
    return couplings


def total_ff(netlist, net):
    """Total wiring capacitance of a net, in fF."""
    return sum(couplings_ff(netlist, net).values())


def difference_ff(netlist, first, second):
    """Total of the first net less the total of the second, in fF."""
    return total_ff(netlist, first) - total_ff(netlist, second)


def largest_couplings(netlist, net, count=3):
    """The largest couplings of a net as (net, fF) pairs."""
    ranked = sorted(couplings_ff(netlist, net).items(), key=lambda item: (-item[1], item[0]))
    return ranked[:count]


# Report
def format_net(netlist, net):
    """One report line of a net."""
    couplings = largest_couplings(netlist, net)
    if couplings:
        detail = ", ".join(f"{other} {value:.2f}" for other, value in couplings)
    else:
        detail = "no capacitors"
    return f"{net} = {total_ff(netlist, net):.2f} fF ({detail})"


def format_difference(netlist, first, second):
    """One report line of a difference between two nets."""
    return f"{first} - {second} = {difference_ff(netlist, first, second):.2f} fF"
