import re

import pytest

from mirscap.checks.netlist import joined
from mirscap.model import corners, ota
from mirscap.model.tables import TableError, run
from mirscap.numbers import finite
from tests.test_startup_bench import SPICEINIT

ROOT = corners.ROOT
DECK = ROOT / "tests" / "cases" / "cmfb_start_op.sp"
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
PARAM = re.compile(r"(\w+)=('[^']*'|\S+)")

LEVEL_TOLERANCE = 2e-3      # V, VCMC against VBIAS with RST high
CURRENT_TOLERANCE = 0.10    # the branch's current from VDDD against the hand calculation
OFF_CURRENT = 1e-8          # A, from VDDD with RST low


# NETLIST

def instances(path):
    """The MOS instances of a netlist's one subcircuit by name: kind, drain, gate, source, body and parameters."""
    found = {}
    for line in joined(path.read_text()):
        words = line.split()
        if len(words) >= 6 and line.upper().startswith("X") and words[5] in MODELS:
            params = {key.lower(): float(value) for key, value in PARAM.findall(line) if key.lower() in ("l", "w", "m")}
            found[words[0].upper()] = (MODELS[words[5]], *(word.upper() for word in words[1:5]), params)
    return found


def branch_errors(cmfb, ota_cell, start_ratio):
    """Where the start-up branch departs from a copy of the replica, multiplied by start_ratio, on VCMC in RST."""
    errors = []
    names = ("XMNBE", "XMNBC", "XMPBX", "XMPBO", "XMNBD", "XMNST", "XMPBU")
    missing = [name for name in names if name not in cmfb]
    if missing:
        return [f"no {', '.join(missing)}"]
    replica = ota_cell["XMREP"][5]
    expected = {
        "XMNBC": ("nfet", "STARTC", "VBIAS", "VSS", "VSS"),
        "XMNBE": ("nfet", "STARTP", "RST", "STARTC", "VSS"),
        "XMPBX": ("pfet", "STARTP", "STARTP", "VDDD", "VDDD"),
        "XMPBO": ("pfet", "START", "STARTP", "VDDD", "VDDD"),
        "XMNBD": ("nfet", "START", "START", "VSS", "VSS"),
        "XMNST": ("nfet", "VCMC", "RST", "START", "VSS"),
        "XMPBU": ("pfet", "STARTP", "RST", "VDDD", "VDDD"),
    }
    for name, connections in expected.items():
        if cmfb[name][:5] != connections:
            errors.append(f"{name} connects {cmfb[name][:5]}")
    for name in ("XMNBC", "XMNBD"):
        if (cmfb[name][5]["w"], cmfb[name][5]["l"]) != (replica["w"], replica["l"]):
            errors.append(f"{name} is {cmfb[name][5]['w']}/{cmfb[name][5]['l']} um against the replica's "
                          f"{replica['w']}/{replica['l']} um")
    for diode, output in (("XMNBC", "XMNBD"), ("XMPBX", "XMPBO")):
        ratio = cmfb[output][5]["m"] / cmfb[diode][5]["m"]
        if ratio != start_ratio or cmfb[output][5]["w"] != cmfb[diode][5]["w"] \
                or cmfb[output][5]["l"] != cmfb[diode][5]["l"]:
            errors.append(f"{output} is not {start_ratio} times {diode}")
    ties = [name for name, (_, drain, _, source, _, _) in cmfb.items()
            if {drain, source} == {"VCMC", "VBIAS"}]
    if ties:
        errors.append(f"{', '.join(ties)} ties VCMC to VBIAS")
    return errors


@pytest.fixture(scope="module")
def drawn(built_netlists):
    return instances(built_netlists / "cmfb.spice"), instances(built_netlists / "ota.spice")


def test_the_branch_copies_the_replica_times_start_ratio(drawn):
    cmfb, ota_cell = drawn
    ratio = ota.corner_table.read_toml(ota.SIZES_FILE, "the sizes", ValueError)["cmfb"]["start_ratio"]
    assert branch_errors(cmfb, ota_cell, ratio) == []


@pytest.mark.parametrize("name, edit, message", [
    ("XMNBD", lambda device: (*device[:5], {**device[5], "w": device[5]["w"] * 1.05}), "XMNBD is"),
    ("XMNBC", lambda device: (*device[:5], {**device[5], "l": 8.0}), "XMNBC is"),
    ("XMPBO", lambda device: (*device[:5], {**device[5], "m": device[5]["m"] - 1}), "XMPBO is not"),
    ("XMNBD", lambda device: (*device[:5], {**device[5], "m": device[5]["m"] + 1}), "XMNBD is not"),
    ("XMNST", lambda device: (device[0], "VCMC", "RST", "VBIAS", "VSS", device[5]), "XMNST connects"),
    ("XMNBE", lambda device: (device[0], "STARTP", "P1", "STARTC", "VSS", device[5]), "XMNBE connects"),
    ("XMNBE", None, "no XMNBE"),
    ("XMPBU", None, "no XMPBU"),
    ("XMPBU", lambda device: (device[0], "STARTP", "P2", "VDDD", "VDDD", device[5]), "XMPBU connects"),
])
def test_a_branch_off_the_replica_is_found(drawn, name, edit, message):
    cmfb, ota_cell = drawn
    ratio = cmfb["XMPBO"][5]["m"] / cmfb["XMPBX"][5]["m"]
    changed = dict(cmfb)
    if edit is None:
        del changed[name]
    else:
        changed[name] = edit(cmfb[name])
    errors = branch_errors(changed, ota_cell, ratio)
    assert any(error.startswith(message) for error in errors), errors


# LEVEL AND CURRENT

def hand_current(sizes_file=ota.SIZES_FILE):
    """The branch's current from VDDD in RST: the replica's current, IBIAS times the VBP mirror's and the replica
    source's finger ratios, in the copy and start_ratio times it in the diode."""
    sizes = ota.read_sizes(sizes_file)
    table = ota.corner_table.read_toml(sizes_file, "the sizes", ValueError)["cmfb"]
    replica = ota.IBIAS * sizes.mirror_vbp.fingers / sizes.reference.fingers \
        * sizes.source_replica.fingers / sizes.diode_vbp.fingers
    return replica * (1 + table["start_ratio"])


def read_op(output):
    """VCMC, VBIAS and the current out of VDDD from the deck's print line; a missing or garbled value fails."""
    values = {}
    for name in ("v(vcmc)", "v(vbias)", "i(vddd)"):
        match = re.search(rf"^{re.escape(name)} = (\S+)$", output, re.M)
        if not match:
            raise TableError(f"no {name} in the output")
        values[name] = finite(match.group(1), name, TableError)
    return values["v(vcmc)"], values["v(vbias)"], -values["i(vddd)"]


def start_errors(vcmc, vbias, current, expected, rst):
    """Where an operating point departs from the branch's design: in RST, VCMC at VBIAS and the hand current;
    outside it, no current."""
    errors = []
    if rst:
        if abs(vcmc - vbias) > LEVEL_TOLERANCE:
            errors.append(f"VCMC {1e3 * (vcmc - vbias):+.2f} mV from VBIAS")
        if abs(current / expected - 1) > CURRENT_TOLERANCE:
            errors.append(f"{current * 1e6:.2f} uA from VDDD against {expected * 1e6:.2f} uA by hand")
    elif current > OFF_CURRENT:
        errors.append(f"{current * 1e9:.2f} nA from VDDD with RST low")
    return errors


def simulate(corner_name, rst, folder):
    corner = corners.corner(corner_name)
    deck = DECK.read_text().replace(".param rst_level=0", f".param rst_level={corner.vdd if rst else 0:g}")
    cells = [ROOT / "build" / "spice" / f"{cell}.spice" for cell in ("ota", "cmfb")]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return read_op(run(corners.bench_deck(corner, deck, cells), folder, "start_op"))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "sf_cold"])
def test_rst_sets_vcmc_to_vbias_with_the_hand_current(built_netlists, tmp_path, corner):
    vcmc, vbias, current = simulate(corner, True, tmp_path)
    expected = hand_current()
    print(f"\n{corner}: VCMC - VBIAS {1e3 * (vcmc - vbias):+.3f} mV, {current * 1e6:.2f} uA from VDDD, "
          f"{expected * 1e6:.2f} uA by hand")
    assert start_errors(vcmc, vbias, current, expected, True) == []


def test_the_branch_draws_nothing_after_rst(built_netlists, tmp_path):
    vcmc, vbias, current = simulate("tt", False, tmp_path)
    print(f"\ntt, RST low: {current * 1e9:.3f} nA from VDDD")
    assert start_errors(vcmc, vbias, current, hand_current(), False) == []


def test_the_hand_current_is_17_replica_currents():
    assert hand_current() == pytest.approx(10e-6 * 3 / 22 * 17, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ((0.700, 0.698 - 1e-5, 23.2e-6, 23.2e-6, True), "VCMC +2.01 mV"),
    ((0.698 - 1e-5, 0.700, 23.2e-6, 23.2e-6, True), "VCMC -2.01 mV"),
    ((0.7, 0.7, 23.2e-6 * 1.101, 23.2e-6, True), "25.54 uA"),
    ((0.7, 0.7, 23.2e-6 * 0.899, 23.2e-6, True), "20.86 uA"),
    ((0.7, 0.7, 10.1e-9, 23.2e-6, False), "10.10 nA"),
])
def test_a_point_just_past_a_bound_fails(case, message):
    errors = start_errors(*case)
    assert any(error.startswith(message) for error in errors), errors


@pytest.mark.parametrize("case", [
    (0.700, 0.698 + 1e-5, 23.2e-6 * 1.099, 23.2e-6, True),
    (0.698 + 1e-5, 0.700, 23.2e-6 * 0.901, 23.2e-6, True),
    (0.7, 0.2, 9.9e-9, 23.2e-6, False),
])
def test_a_point_inside_the_bounds_passes(case):
    assert start_errors(*case) == []


@pytest.mark.parametrize("output, message", [
    ("v(vcmc) = 6.9e-01\nv(vbias) = 6.9e-01\n", "no i\\(vddd\\)"),
    ("v(vcmc) = 6.9e-01\nv(vbias) = 6.9e-01\ni(vddd) = nan\n", "i\\(vddd\\)"),
    ("v(vcmc) = 6.9e-01\nv(vbias) = 0.6.9\ni(vddd) = -2e-05\n", "v\\(vbias\\)"),
    ("", "no v\\(vcmc\\)"),
])
def test_a_missing_or_garbled_print_fails(output, message):
    with pytest.raises(TableError, match=message):
        read_op(output)
