"""Pelgrom estimate of a MOS pair's offset from the mismatch that the kit's models draw."""

import ast
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130"
KIT_FOLDER = "sky130A"
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# The continuous models that signoff loads
CONTINUOUS = "libs.tech/combined/continuous"
CONTINUOUS_FILES = ("parameters_fet_tt.spice", "models_global.spice")
CONTINUOUS_DEVICES = "models_fet.spice"

# Switches as signoff sets them in the header of a mismatch sample
SAMPLE_SWITCHES = {
    "mc_mm_switch": 1.0,
    "mc_pr_switch": 0.0,
    "corner_factor": 1.0,
    "process_mc_factor": 1.0,
    "mismatch_factor": 1.0,
}

DRAW = "mismatch_draw"
AGAUSS = re.compile(r"\bagauss\s*\(([^()]*)\)", re.I)
OWNER = re.compile(r"([A-Za-z_][\w.]*)\s*=(?!=)")
ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
SUFFIX = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(meg|[fpnumkgt])(?!\w)", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs, "min": min, "max": max}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
CELL_NAME = re.compile(r"^diff_pair_(nfet|pfet)_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)_f(\d+)$")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Statement:
    text: str
    path: Path
    line: int

    def where(self):
        return f"{self.path}:{self.line}"


SWITCHES = Statement(".param (switches of a mismatch sample)", Path("signoff header"), 0)


@dataclass(frozen=True)
class Estimate:
    device: str
    width: float            # um, each device
    length: float           # um
    fingers: int
    finger_sigma_mv: float  # Vth of one finger
    device_sigma_mv: float
    pair_sigma_mv: float    # gate-voltage offset, sqrt(2) times one device
    constant_mv_um: float   # finger sigma times the root of its area


# KIT FILES

def kit_root(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: the mismatch model reads {KIT} only")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set, so the kit's models cannot be read")
    root = Path(base) / KIT_FOLDER
    if not root.is_dir():
        raise KitError(f"{root}: no {KIT_FOLDER} kit there (PDK_ROOT)")
    return root


def read_statements(path):
    """Statements of a SPICE file with continuation lines joined and comments dropped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read the kit file ({error.strerror})") from None
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise KitError(f"{path}:{number}: continuation line with nothing before it")
            last = statements[-1]
            statements[-1] = Statement(f"{last.text} {line[1:].strip()}", last.path, last.line)
        else:
            statements.append(Statement(line, path, number))
    return statements


def assignments(statement):
    """Every name = value pair of a statement, the value without its braces or quotes."""
    return {name.lower(): value.strip("{}'").strip() for name, value in ASSIGNMENT.findall(statement.text)}


def parameters(paths):
    """Global .param values of the files, each with the statement that gives it."""
    table = {}
    for path in paths:
        for statement in read_statements(path):
            if not statement.text.lower().startswith(".param"):
                continue
            for name, value in assignments(statement).items():
                if name in table and table[name][0] != value:
                    raise KitError(f"{statement.where()}: {name} is given twice, here and at {table[name][1].where()}")
                table[name] = (value, statement)
    return table


def subcircuit(statements, name):
    body = None
    for statement in statements:
        words = statement.text.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = [statement]
        elif body is not None:
            body.append(statement)
            if words[0].lower() == ".ends":
                return body
    where = "no .ends" if body else "no .subckt"
    raise KitError(f"{statements[0].path if statements else name}: {where} for {name}")


# EXPRESSIONS

def _with_draw(expression, where):
    """The expression with each AGAUSS(0, a, n) replaced by a / n times a unit draw."""
    def replace(match):
        arguments = [part.strip() for part in match.group(1).split(",")]
        if len(arguments) != 3 or _number(arguments[0], where) != 0.0:
            raise KitError(f"{where}: AGAUSS({match.group(1)}) is not a zero-mean draw")
        return f"({DRAW}*({arguments[1]})/({arguments[2]}))"
    return AGAUSS.sub(replace, expression)


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{where}: {text!r} is not a number") from None


def evaluate(expression, lookup, where):
    """Value of a SPICE parameter expression; lookup gives the value of a name."""
    text = SUFFIX.sub(lambda match: f"({match.group(0)[:-len(match.group(2))]}*{SCALE[match.group(2).lower()]})",
                      _with_draw(expression.strip().strip("{}'"), where))
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise KitError(f"{where}: cannot parse the expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id.lower())
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS
                and not node.keywords):
            return FUNCTIONS[node.func.id.lower()](*[value(argument) for argument in node.args])
        raise KitError(f"{where}: {ast.unparse(node)!r} is outside the arithmetic that the estimate reads")

    try:
        result = value(tree.body)
    except (ZeroDivisionError, ValueError, OverflowError) as error:
        raise KitError(f"{where}: {expression!r} has no value ({error})") from None
    if not math.isfinite(result):
        raise KitError(f"{where}: {expression!r} is not finite")
    return result


class Scope:
    """Names of one instance: its own values, then the subcircuit's, then the global ones."""

    def __init__(self, instance, local, global_table):
        self.instance = {DRAW: 0.0, **instance}
        self.local = local
        self.global_table = global_table
        self.cache = {}
        self.active = set()

    def __call__(self, name):
        if name in self.instance:
            return self.instance[name]
        if name in self.cache:
            return self.cache[name]
        for table in (self.local, self.global_table):
            if name in table:
                expression, statement = table[name]
                break
        else:
            raise KitError(f"parameter {name} is not given in the kit files that the estimate reads")
        if name in self.active:
            raise KitError(f"{statement.where()}: {name} refers to itself")
        self.active.add(name)
        self.cache[name] = evaluate(expression, self, statement.where())
        self.active.discard(name)
        return self.cache[name]


def _drawn_names(statement):
    """Name of the assignment that holds each AGAUSS of a statement, braced or not."""
    names = []
    for match in AGAUSS.finditer(statement.text):
        owners = [owner.group(1).lower() for owner in OWNER.finditer(statement.text, 0, match.start())]
        names.append(owners[-1] if owners else "a term without a name")
    return names


def _names(expression):
    return {name.lower() for name in re.findall(r"[A-Za-z_]\w*", AGAUSS.sub("", expression))}


def _sigma(expression, scope, where):
    """Change of a linear expression for a one-sigma draw, the draw entering through AGAUSS."""
    values = []
    for draw in (-1.0, 0.0, 1.0):
        scope.instance[DRAW] = draw
        scope.cache.clear()
        values.append(evaluate(expression, scope, where))
    scope.instance[DRAW] = 0.0
    scope.cache.clear()
    low, middle, high = values
    if not math.isclose(high - middle, middle - low, rel_tol=1e-9, abs_tol=1e-30):
        raise KitError(f"{where}: the draw does not enter linearly, so one sigma has no single value")
    return abs(high - middle)


# CONTINUOUS MODELS (WHAT SIGNOFF SIMULATES)

def vth_sigma(device, width, length, kit=KIT, pdk_root=None):
    """One-sigma threshold shift in volts of one instance of width x length um (continuous models).

    The kit draws the mismatch of nfet_01v8 and pfet_01v8 as delvto only. Any other drawn term in the
    subcircuit stops the estimate, since it would leave that term out.
    """
    name = _device(device)
    _check_size(width, length)
    root = kit_root(kit, pdk_root) / CONTINUOUS
    global_table = parameters([root / file for file in CONTINUOUS_FILES])
    global_table.update({key: (str(value), SWITCHES) for key, value in SAMPLE_SWITCHES.items()})
    body = subcircuit(read_statements(root / CONTINUOUS_DEVICES), name)

    local, delvto, drawn = {}, None, {}
    header = body[0]
    for statement in body:
        kind = statement.text.split()[0].lower()
        found = assignments(statement)
        if kind in (".subckt", ".param"):
            local.update({key: (value, statement) for key, value in found.items()})
        elif kind.startswith("m") and "delvto" in found:
            if delvto is not None:
                raise KitError(f"{statement.where()}: {name} has a second device with delvto")
            delvto = (found["delvto"], statement)
        for key in _drawn_names(statement):
            drawn[key] = statement
    if delvto is None:
        raise KitError(f"{header.where()}: {name} has no delvto on its device")

    reached, pending = set(), {"delvto"}
    while pending:
        key = pending.pop()
        reached.add(key)
        expression = delvto[0] if key == "delvto" else local.get(key, ("", None))[0]
        pending |= (_names(expression) & set(local)) - reached
    extra = sorted(set(drawn) - reached)
    if extra:
        raise KitError(f"{drawn[extra[0]].where()}: {name} also draws mismatch on {', '.join(extra)}, "
                       "which the Vth estimate leaves out")
    if not set(drawn) & reached:
        raise KitError(f"{delvto[1].where()}: {name} draws no mismatch on delvto (no AGAUSS)")

    instance = {"w": float(width), "l": float(length), "mult": 1.0, "nf": 1.0}
    local = {key: value for key, value in local.items() if key not in instance}
    return _sigma(delvto[0], Scope(instance, local, global_table), delvto[1].where())


def matching_constant(device, kit=KIT, pdk_root=None):
    """The kit's Vth matching constant of one device in mV um (sw_mm_vth0_<device>)."""
    name = _device(device)
    root = kit_root(kit, pdk_root) / CONTINUOUS
    table = parameters([root / file for file in CONTINUOUS_FILES])
    key = f"sw_mm_vth0_{name}"
    if key not in table:
        raise KitError(f"{root / 'models_global.spice'}: no {key}")
    value, statement = table[key]
    return 1000.0 * evaluate(value, lambda missing: _missing(missing, statement), statement.where())


def pair_offset(device, width, length, fingers, kit=KIT, pdk_root=None):
    """Pelgrom estimate of the pair's 1-sigma gate-voltage offset, each finger an independent instance."""
    _check_size(width, length)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise KitError(f"finger count must be a whole number of at least 1, not {fingers!r}")
    finger_width = width / fingers
    finger_mv = 1000.0 * vth_sigma(device, finger_width, length, kit, pdk_root)
    device_mv = finger_mv / math.sqrt(fingers)
    return Estimate(device=_device(device), width=float(width), length=float(length), fingers=fingers,
                    finger_sigma_mv=finger_mv, device_sigma_mv=device_mv, pair_sigma_mv=math.sqrt(2.0) * device_mv,
                    constant_mv_um=finger_mv * math.sqrt(finger_width * length))


def cell_size(cell):
    """Device, width, length and finger count from a name such as diff_pair_pfet_w100_l0p5_f20."""
    match = CELL_NAME.match(cell or "")
    if not match:
        raise KitError(f"{cell!r} is not a diff_pair_{{nfet|pfet}}_w{{W}}_l{{L}}_f{{F}} cell name")
    device, width, length, fingers = match.groups()
    return device, float(width.replace("p", ".")), float(length.replace("p", ".")), int(fingers)


# ARGUMENTS

def _device(device):
    if device in DEVICES:
        return DEVICES[device]
    if device in DEVICES.values():
        return device
    raise KitError(f"unknown device {device!r}: the estimate knows {', '.join(DEVICES)}")


def _check_size(width, length):
    for label, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KitError(f"{label} must be a positive number of um, not {value!r}")


def _missing(name, statement):
    raise KitError(f"{statement.where()}: {name} is not a number the estimate can read here")
