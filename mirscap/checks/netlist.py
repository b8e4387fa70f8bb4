"""Checks that an xschem netlist is one subcircuit whose ports are its symbol's pins, with every size resolved."""

import re
import sys
from pathlib import Path

PIN = re.compile(r"^B\s+5\s+\S+\s+\S+\s+\S+\s+\S+\s+\{[^}]*\bname=([^\s}]+)")
SIZE = re.compile(r"\b(W|L|mult|MF)=(\S+)", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def symbol_pins(path):
    """Pin names of an xschem symbol in the order of its B lines, which is the order of @pinlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the symbol ({error.strerror})") from None
    pins = [match.group(1) for match in map(PIN.match, text.splitlines()) if match]
    if not pins:
        raise NetlistError(f"{path}: the symbol has no pins")
    return pins


def joined(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def check(netlist, symbol, cell):
    """Problems of one netlist against its symbol, as a list of lines; empty when it holds."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        return [f"{netlist}: cannot read the netlist ({error.strerror})"]
    problems = []
    lines = joined(text)
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(headers) != 1 or len(ends) != 1:
        return [f"{netlist}: {len(headers)} .subckt and {len(ends)} .ends lines, where one of each is wanted"]
    name, ports = headers[0][1], [word for word in headers[0][2:] if "=" not in word]
    if name != cell:
        problems.append(f"{netlist}: the subcircuit is {name}, not {cell}")
    pins = symbol_pins(symbol)
    if ports != pins:
        problems.append(f"{netlist}: ports {' '.join(ports)} differ from the symbol's pins {' '.join(pins)}")
    if "tcleval" in text or "@" in text.replace("** sch_path", ""):
        problems.append(f"{netlist}: an attribute was left unresolved (tcleval or @ in the text)")
    devices = [line for line in lines if line[:1].upper() in ("X", "M", "C")]
    if not devices:
        problems.append(f"{netlist}: the subcircuit holds no device")
    for line in devices:
        for key, value in SIZE.findall(line):
            try:
                if float(value) <= 0:
                    raise ValueError
            except ValueError:
                problems.append(f"{netlist}: {line.split()[0]} has {key}={value}, which is not a positive number")
    return problems


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) < 2:
        print("usage: python3 -m mirscap.checks.netlist NETLIST_FOLDER CELL [CELL ...]", file=sys.stderr)
        return 2
    folder, cells = Path(arguments[0]), arguments[1:]
    failed = False
    for cell in cells:
        try:
            problems = check(folder / f"{cell}.spice", Path("xschem") / f"{cell}.sym", cell)
        except NetlistError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"FAIL {problem}")
        if problems:
            failed = True
        else:
            print(f"{cell}: one subcircuit with the symbol's {len(symbol_pins(Path('xschem') / f'{cell}.sym'))} "
                  f"ports, every size a number")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
