# ==============================================================================
# coupling.py : capacitive coupling between two nets of a netlist
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from .netlist import NetlistError, file_lines

# exit codes
OVER_LIMIT = 1
BAD_INPUT  = 2

LIMIT      = "2e-15"
FEMTO      = Decimal("1e-15")
VALUE      = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)")

# SPICE scale suffixes; m is milli and meg is mega, in either case
SCALES = {"": "1", "t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "mil": "25.4e-6",
          "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}


class CouplingError(Exception):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str          # node as written
    second: str
    value: Decimal      # F


@dataclass
class Scope:
    nets: set = field(default_factory=set)             # folded nets named in it
    capacitors: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def farads(text):
    """A SPICE number with at most one scale suffix: 1.234f, 0.5p or 2e-16.
    Decimal keeps a sum of written values exact against the limit."""
    match = VALUE.fullmatch(text)
    scale = SCALES.get(match.group(2).lower()) if match else None
    if scale is None:
        raise CouplingError(f"coupling: {text!r} is not a capacitance")
    return Decimal(match.group(1)) * Decimal(scale)


def net(node):
    """The net of a node, without regard to case; IN__3, a piece of an
    rc-extracted net, is IN."""
    return node.partition("__")[0].lower()


def read(path):
    """The top level and every subcircuit of a SPICE netlist, as
    (Scope, {name: Scope}). The first line is the title. Every capacitor
    line is read, in and out of the cell checked, and a line that reads
    another file stops. A net is named in a scope by a subcircuit port, a
    capacitor's node or any word of another element line that is neither
    its name nor a parameter."""
    path = Path(path)
    try:
        lines = file_lines(path)
    except NetlistError as error:
        raise CouplingError(f"coupling: {error}") from None

    top = Scope()
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CouplingError(f"coupling: {path} opens a subcircuit at {line!r}")
            if words[1].lower() in cells:
                raise CouplingError(f"coupling: {path} defines {words[1]} twice")
            current = Scope({net(word) for word in words[2:] if "=" not in word})
            cells[words[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise CouplingError(f"coupling: {path} closes no subcircuit at {line!r}")
            current = None
        elif keyword in (".include", ".inc", ".lib"):
            raise CouplingError(f"coupling: {path} reads another file at {line!r}")
        elif not keyword.startswith("."):
            scope = top if current is None else current
            nodes = [word for word in words[1:] if "=" not in word]
            if keyword.startswith("c"):
                if len(words) != 4:
                    raise CouplingError(f"coupling: {path} has a capacitor that is not "
                                        f"\"Cname node node value\": {line!r}")
                try:
                    value = farads(words[3])
                except CouplingError as error:
                    raise CouplingError(f"{error} in {path}: {line!r}") from None
                scope.capacitors.append(Capacitor(words[0], words[1], words[2], value))
                nodes = words[1:3]
            scope.nets |= {net(node) for node in nodes}
    if current is not None:
        raise CouplingError(f"coupling: {path} leaves a subcircuit open")
    return top, cells


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def coupling(path, first="IN", second="OUT", cell=None):
    """The capacitors with one end on each net, in the cell named or at the
    top level, and their sum in F. Either net missing from the scope stops,
    so that a check that cannot find its nets does not read zero."""
    top, cells = read(path)
    if cell is None:
        scope = top
    elif cell.lower() in cells:
        scope = cells[cell.lower()]
    else:
        raise CouplingError(f"coupling: {path} has no subcircuit {cell}")
    missing = [name for name in (first, second) if name.lower() not in scope.nets]
    if missing:
        names = " or ".join(missing)
        raise CouplingError(f"coupling: {place(path, cell)} names no net {names}")

    pair = {first.lower(), second.lower()}
    joined = [c for c in scope.capacitors if {net(c.first), net(c.second)} == pair]
    return joined, sum((c.value for c in joined), Decimal(0))


def place(path, cell):
    return f"{path}" if cell is None else f"subcircuit {cell} of {path}"


def femto(value):
    return format((value / FEMTO).normalize(), "f")


def render(joined, total, limit, first, second, where):
    lines = [f"Coupling between {first} and {second} in {where}"]
    if joined:
        rows = [("capacitor", "node", "node", "value_ff")]
        rows += [(c.name, c.first, c.second, femto(c.value)) for c in joined]
        widths = [max(len(row[i]) for row in rows) for i in range(4)]
        lines += ["  ".join(v.ljust(w) for v, w in zip(row, widths)).rstrip() for row in rows]
    else:
        lines.append(f"no capacitor joins {first} and {second}")
    verdict = "FAIL" if total > limit else "PASS"
    lines.append(f"verdict: {verdict} ({femto(total)} fF, limit {femto(limit)} fF)")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.coupling",
                                     description="capacitive coupling between two nets of a netlist")
    parser.add_argument("netlist", help="SPICE netlist written by Magic's ext2spice")
    parser.add_argument("--cell", help="subcircuit checked; the top level without it")
    parser.add_argument("--first", default="IN", help="first net, IN unless given")
    parser.add_argument("--second", default="OUT", help="second net, OUT unless given")
    parser.add_argument("--limit", default=LIMIT, help=f"largest coupling in F, {LIMIT} unless given")
    args = parser.parse_args(argv)

    try:
        limit = farads(args.limit)
        if limit < 0:
            raise CouplingError(f"coupling: the limit {args.limit} is negative")
        if args.first.lower() == args.second.lower():
            raise CouplingError(f"coupling: {args.first} and {args.second} are one net")
        joined, total = coupling(args.netlist, args.first, args.second, args.cell)
    except CouplingError as error:
        print(error, file=sys.stderr)
        return BAD_INPUT
    where = place(args.netlist, args.cell)
    print(render(joined, total, limit, args.first, args.second, where), end="")
    return OVER_LIMIT if total > limit else 0


if __name__ == "__main__":
    sys.exit(main())
