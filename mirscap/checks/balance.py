import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BOUND_PERCENT = 2.0
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", re.I)
DIFFUSION = ("ad", "as", "pd", "ps")
MOS_MODEL = re.compile(r"fet|mos", re.I)
PIECE = "__"  # rc extraction names a net's nodes NET__PIECE

DESCRIPTION = """Compares the wiring capacitance of the two nets of each differential pair in an extracted
netlist. Only wiring capacitance is counted. A net's total is the sum of every C element with a terminal on
one of its nodes, to ground, to another net or to the other side of the pair, so a capacitor between the two
sides counts on both. Device capacitance (gate, overlap, junction) is in the MOS models and is not counted.
With rc extraction a net is split into nodes named NET__PIECE, and the capacitance of every node is added.
The drain and source diffusion of the MOS terminals on each net (ad, as, pd, ps) is printed beside it."""
EPILOG = """Exits 1 when a pair is over the bound, and 2 when the netlist or a net cannot be read."""


class BalanceError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple
    farads: float


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    source: str
    diffusion: dict  # ad, as, pd, ps times m, or empty


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    capacitors: list
    transistors: list
    nodes: set


@dataclass(frozen=True)
class Side:
    net: str
    farads: float
    nodes: int
    lines: int
    diffusion: dict


# NUMBERS

def spice_number(text):
    """The value of a SPICE number with an optional scale suffix and unit letters, or None."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    mantissa, suffix = match.groups()
    return float(mantissa) * SCALE.get((suffix or "").lower(), 1.0)


def net_of(node):
    return node.split(PIECE)[0].casefold()


# READING

def statements(text, path):
    """(line number, statement) with continuation lines joined and comments dropped."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise BalanceError(f"{path}:{number}: a continuation line with no statement before it")
            start, before = found[-1]
            found[-1] = (start, f"{before} {line[1:].strip()}")
        else:
            found.append((number, line))
    return found


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words)}


def transistor(name, nodes, values, where, line):
    if len(nodes) != 4:
        raise BalanceError(f"{where}: {name} is a MOS with {len(nodes)} nodes, not 4: {line}")
    present = [key for key in DIFFUSION if key in values]
    if present and len(present) != len(DIFFUSION):
        raise BalanceError(f"{where}: {name} has {', '.join(present)} but not all of {', '.join(DIFFUSION)}")
    multiplier = 1.0
    if "m" in values:
        multiplier = spice_number(values["m"])
        if multiplier is None:
            raise BalanceError(f"{where}: {name} has m={values['m']}, which is not a number")
    diffusion = {}
    for key in present:
        value = spice_number(values[key])
        if value is None:
            raise BalanceError(f"{where}: {name} has {key}={values[key]}, which is not a number")
        diffusion[key] = value * multiplier
    return Transistor(name, nodes[0], nodes[2], diffusion)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BalanceError(f"{path}: cannot read the netlist ({error.strerror})") from None
    lines = statements(text, path)
    if not lines:
        raise BalanceError(f"{path}: the netlist is empty")

    # SUBCIRCUIT
    starts = [index for index, (_, line) in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, (_, line) in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BalanceError(f"{path}: {len(starts)} .subckt and {len(ends)} .ends lines, where the flat netlist of "
                           f"one cell has one of each")
    header = lines[starts[0]][1].split()
    if len(header) < 2:
        raise BalanceError(f"{path}:{lines[starts[0]][0]}: the .subckt line names no cell")
    cell, ports = header[1], [word for word in header[2:] if "=" not in word]

    # ELEMENTS
    capacitors, transistors, nodes = [], [], set(ports)
    for index, (number, line) in enumerate(lines):
        where = f"{path}:{number}"
        if line.startswith("."):
            if line.lower().split()[0] in (".include", ".inc", ".lib"):
                raise BalanceError(f"{where}: {line.split()[0]} is not followed, so the netlist must be flat")
            continue
        if not starts[0] < index < ends[0]:
            raise BalanceError(f"{where}: an element outside the subcircuit {cell}: {line}")
        words = re.sub(r"\s*=\s*", "=", line).split()
        name, letter = words[0], words[0][0].upper()
        split = next((place for place, word in enumerate(words) if "=" in word), len(words))
        positional, keyed = words[:split], words[split:]
        if letter == "C":
            if len(words) != 4 or keyed:
                raise BalanceError(f"{where}: a C line must be NAME NODE NODE VALUE: {line}")
            farads = spice_number(words[3])
            if farads is None:
                raise BalanceError(f"{where}: cannot read the value {words[3]!r} of {name}: {line}")
            capacitors.append(Capacitor(name, (words[1], words[2]), farads))
            nodes.update(words[1:3])
        elif letter in "XM":
            model, terminals = positional[-1], positional[1:-1]
            nodes.update(terminals)
            if letter == "M" or MOS_MODEL.search(model):
                transistors.append(transistor(name, terminals, parameters(keyed), where, line))
        else:
            nodes.update(positional[1:3])
    if not capacitors:
        raise BalanceError(f"{path}: the netlist holds no C element, so it was not extracted with capacitance")
    return Netlist(path, cell, ports, capacitors, transistors, nodes)


# TOTALS

def side(netlist, net):
    key = net.casefold()
    touching = [capacitor for capacitor in netlist.capacitors if key in map(net_of, capacitor.nodes)]
    if not touching:
        if not any(net_of(node) == key for node in netlist.nodes):
            raise BalanceError(f"{netlist.path}: no net {net} in {netlist.cell}")
        raise BalanceError(f"{netlist.path}: the net {net} is in {netlist.cell}, but no C element touches it")
    own = {node for capacitor in touching for node in capacitor.nodes if net_of(node) == key}
    diffusion = {}
    if netlist.transistors and all(device.diffusion for device in netlist.transistors):
        diffusion = dict.fromkeys(DIFFUSION, 0.0)
        for device in netlist.transistors:
            if net_of(device.drain) == key:
                diffusion["ad"] += device.diffusion["ad"]
                diffusion["pd"] += device.diffusion["pd"]
            if net_of(device.source) == key:
                diffusion["as"] += device.diffusion["as"]
                diffusion["ps"] += device.diffusion["ps"]
    return Side(net, sum(capacitor.farads for capacitor in touching), len(own), len(touching), diffusion)


def imbalance(first, second):
    """(larger side, difference in F, difference in % of the larger side)."""
    larger, smaller = (first, second) if first.farads >= second.farads else (second, first)
    if larger.farads <= 0:
        raise BalanceError(f"{first.net} and {second.net} have no positive wiring capacitance to compare")
    difference = larger.farads - smaller.farads
    return larger, difference, 100 * difference / larger.farads


def pair_of(text):
    names = text.split(":")
    if len(names) != 2 or not all(names) or names[0].casefold() == names[1].casefold():
        raise argparse.ArgumentTypeError(f"{text!r} is not a pair of two nets, as in INP:INN")
    if any(PIECE in name for name in names):
        raise argparse.ArgumentTypeError(f"{text!r}: a net name with {PIECE} cannot be told from an rc node name")
    return tuple(names)


# REPORT

def report(netlist, pairs, bound):
    """The printed lines and the number of pairs over the bound."""
    sides = {net: side(netlist, net) for pair in pairs for net in pair}
    with_diffusion = all(one.diffusion for one in sides.values())
    lines = [f"{netlist.cell}: wiring capacitance from the C elements of {netlist.path}, device capacitance not "
             f"counted", ""]

    header = f"{'net':<12} {'nodes':>5} {'C lines':>7} {'wiring fF':>10}"
    if with_diffusion:
        header += f" {'ad um2':>9} {'as um2':>9} {'pd um':>9} {'ps um':>9}"
    lines.append(header)
    for one in sides.values():
        row = f"{one.net:<12} {one.nodes:>5} {one.lines:>7} {one.farads * 1e15:>10.3f}"
        if with_diffusion:
            row += "".join(f" {one.diffusion[key]:>9.3f}" for key in DIFFUSION)
        lines.append(row)
    if not netlist.transistors:
        lines.append("the netlist holds no MOS line, so no diffusion is printed")
    elif not with_diffusion:
        lines.append("not every MOS line carries ad, as, pd and ps, so no diffusion is printed")
    lines.append("")

    over = 0
    lines.append(f"{'pair':<20} {'larger':<12} {'difference fF':>13} {'% of larger':>11}  verdict")
    for first, second in pairs:
        larger, difference, percent = imbalance(sides[first], sides[second])
        flagged = percent > bound
        over += flagged
        verdict = f"OVER {bound:g} %" if flagged else "ok"
        lines.append(f"{first + ':' + second:<20} {larger.net:<12} {difference * 1e15:>13.3f} {percent:>11.2f}  "
                     f"{verdict}")
    lines.append("")
    lines.append(f"balance: {over} of {len(pairs)} pairs over {bound:g} %" if over else
                 f"balance: every pair within {bound:g} %")
    return lines, over


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mirscap.checks.balance", description=DESCRIPTION,
                                     epilog=EPILOG)
    parser.add_argument("netlist", help="the extracted netlist, as signoff extract writes it")
    parser.add_argument("--pair", action="append", type=pair_of, required=True, metavar="A:B",
                        help="two nets to compare, given once for each pair")
    parser.add_argument("--bound", type=float, default=BOUND_PERCENT, metavar="PERCENT",
                        help=f"largest difference in %% of the larger side that passes (default {BOUND_PERCENT:g})")
    arguments = parser.parse_args(argv)
    if not arguments.bound > 0:
        parser.error("--bound must be a positive percentage")

    try:
        lines, over = report(read(arguments.netlist), arguments.pair, arguments.bound)
    except BalanceError as error:
        print(f"balance: ERROR {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
