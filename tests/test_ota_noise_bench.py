"""The ota_noise bench at tt against a hand calculation from the devices' own noise, and its share parser."""

import importlib.util
import math
import re
import subprocess
from pathlib import Path

import pytest

from mirscap.model import corners, tables
from mirscap.model.tables import TableError, run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ota_noise.sp"
NETLIST = ROOT / "build" / "spice" / "ota.spice"
CELLS = [NETLIST, ROOT / "build" / "spice" / "cmfb.spice"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}

# The devices whose drain noise the hand calculation takes, one side each; the cascodes add under 0.1 %
# of the power (share_ncascode_pct) and the tail and the bias network only common mode.
PAIR, SINK, SOURCE = "XMINP", "XMSINKP", "XMSRCP"
HAND_TOLERANCE = 0.05
SHARE_TOLERANCE = 0.10

specification = importlib.util.spec_from_file_location("ota_noise_post", ROOT / "benches" / "ota_noise_post.py")
post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(post)


@pytest.fixture(scope="module")
def netlists():
    if not all(path.is_file() for path in CELLS + [ROOT / "build" / "spice" / "ota_bias.spice"]):
        subprocess.run(["make", "netlists"], cwd=ROOT, check=True, capture_output=True)
    return CELLS


def figures(output):
    found = {}
    for name, text in FIGURE.findall(output):
        try:
            found[name] = float(text)
        except ValueError:
            continue
    return found


def simulate(text, folder, label):
    deck = corners.bench_deck(corners.corner("tt"), text, CELLS)
    return run(deck, folder, label, timeout=120)


@pytest.fixture(scope="module")
def bench(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_noise")
    output = simulate(DECK.read_text(), folder, "ota_noise")
    return figures(output), (folder / post.TOTALS).read_text()


# HAND CALCULATION

def instance_line(name):
    """The kind of one instance of the OTA netlist and its line from the model name on, continuations joined."""
    lines = re.sub(r"\n\+", " ", NETLIST.read_text()).splitlines()
    found = [line for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{NETLIST}: {len(found)} lines of {name}"
    words = found[0].split()
    return MODELS[words[5]], " ".join(words[5:])


def operating_point(folder, names):
    """Vgs, Vds and Vbs (with an nfet's signs, as BSIM4 gives them), Id, gm and Cgg of each device in the
    bench's own circuit, from an ngspice .op."""
    head = DECK.read_text().split("\n.control", 1)[0]
    lines = [head, ".control", "set num_threads=1", "op"]
    for name in names:
        _, rest = instance_line(name)
        vector = f"@m.xota.{name.lower()}.m{rest.split()[0]}"
        for quantity in ("vgs", "vds", "vbs", "id", "gm", "cgg"):
            lines.append(f"let {quantity}_{name.lower()} = {vector}[{quantity}]")
        lines.append(f"echo device {name} " + " ".join(f"$&{quantity}_{name.lower()}"
                                                   for quantity in ("vgs", "vds", "vbs", "id", "gm", "cgg")))
    lines += ["quit", ".endc", ".end"]
    output = simulate("\n".join(lines) + "\n", folder, "op")
    found = {}
    for words in (line.split() for line in output.splitlines() if line.startswith("device ")):
        vgs, vds, vbs, current, gm, cgg = (float(word) for word in words[2:])
        found[words[1]] = {"vgs": vgs, "vds": vds, "vbs": vbs, "id": current, "gm": gm, "cgg": cgg}
    assert set(found) == set(names), output[-2000:]
    return found


def device_noise(folder, name, bias):
    """Drain current, gm and drain-current noise density at 1 kHz of one instance alone, drawn as in the
    netlist and held at the bias it has in the bench. gm comes from a 1 mV gate step."""
    kind, rest = instance_line(name)
    # BSIM4 gives a pfet's terminal voltages as an nfet's, so they change sign here.
    vgs, vds, vbs = ((1 if kind == "nfet" else -1) * bias[key] for key in ("vgs", "vds", "vbs"))
    step = 0.5e-3
    deck = "\n".join([
        f"* {name} alone at its bench bias",
        f"VG g 0 dc {vgs:.9g} ac 1",
        f"VD dd 0 {vds:.9g}",
        "VS dd d 0",
        "HN n 0 VS 1",
        f"VB b 0 {vbs:.9g}",
        f"X{name} d g 0 b {rest}",
        ".control",
        "set num_threads=1",
        f"dc VG {vgs - step:.9g} {vgs + step:.9g} {step:g}",
        "let gm = abs(i(VS)[2] - i(VS)[0])/" + f"{2 * step:g}",
        "let current = abs(i(VS)[1])",
        "echo alone $&current $&gm",
        "noise v(n) VG lin 2 1k 100k",
        "setplot previous",
        "let density = onoise_spectrum[0]",
        "echo density $&density",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    output = simulate(deck, folder, name.lower())
    words = [line.split() for line in output.splitlines() if line.startswith(("alone ", "density "))]
    assert [word[0] for word in words] == ["alone", "density"], output[-2000:]
    (current, gm), (density,) = ([float(word) for word in line[1:]] for line in words)
    return {"kind": kind, "id": current, "gm": gm, "density": density}


@pytest.fixture(scope="module")
def hand(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_noise_hand")
    bias = operating_point(folder, (PAIR, SINK, SOURCE))
    alone = {name: device_noise(folder, name, bias[name]) for name in bias}
    return bias, alone


def test_devices_alone_carry_their_bench_current(hand):
    bias, alone = hand
    for name in bias:
        assert alone[name]["id"] == pytest.approx(abs(bias[name]["id"]), rel=0.01), name
    assert alone[PAIR]["gm"] == pytest.approx(bias[PAIR]["gm"], rel=0.02)


def test_density_at_1k_against_the_devices_own_noise(bench, hand):
    """Each side's pair, sink and pfet source put their drain noise into one output branch, which the
    pair's gm refers to the input; two sides add in power: v_n^2 = 2 (S_pair + S_sink + S_source) / gm^2."""
    printed, _ = bench
    _, alone = hand
    power = 2 * sum(alone[name]["density"] ** 2 for name in (PAIR, SINK, SOURCE))
    estimate_nv = 1e9 * math.sqrt(power) / alone[PAIR]["gm"]
    print(f"\nnoise at 1 kHz, tt: bench {printed['noise_1k_nv']:.2f} nV/rtHz, hand {estimate_nv:.2f} nV/rtHz "
          f"({printed['noise_1k_nv'] / estimate_nv - 1:+.2%}); sink share of the hand power "
          f"{2 * alone[SINK]['density'] ** 2 / power:.1%}")
    assert printed["noise_1k_nv"] == pytest.approx(estimate_nv, rel=HAND_TOLERANCE)


def test_sink_share_against_its_own_noise_and_gm_ratio(bench, hand):
    """The sinks' share of the in-band power, flicker noise at 1/f, against 2 (gm_sink/gm_pair)^2 S_vg,sink
    at 1 kHz over the bench's input density there, with S_vg,sink the sink's own drain noise over its gm^2."""
    printed, totals = bench
    bias, alone = hand
    ratio = bias[SINK]["gm"] / bias[PAIR]["gm"]
    gate_density = alone[SINK]["density"] ** 2 / alone[SINK]["gm"] ** 2
    estimate = 100 * 2 * ratio ** 2 * gate_density / (printed["noise_1k_nv"] * 1e-9) ** 2
    share = post.shares(*post.parse(totals))["sink"]
    print(f"\nsink share at tt: bench {share:.1f} %, hand {estimate:.1f} % (gm_sink/gm_pair {ratio:.3f})")
    assert share == pytest.approx(estimate, rel=SHARE_TOLERANCE)


def test_a_source_in_series_with_a_gate_reads_the_gate_capacitance(bench, hand, tmp_path):
    """The arrangement that the deck's comment turns down: VIN in series with each gate, loop closed. It reads
    the OTA's density times 1 + Cgg / (C_I + C_sum), with C_sum the network's capacitors on a summing node."""
    held, _ = bench
    bias, _ = hand
    text = DECK.read_text()
    closed = text.replace("XOTA SP SN OP ON", "XOTA GP GN OP ON").replace(
        "EIP SP IC D 0 0.5\nEIN SN IC D 0 -0.5", "EIP GP SP D 0 0.5\nEIN GN SN D 0 -0.5").replace(
        "LIC IC CMI 1e12", "LSP SP CMI 1e12\nLSN SN CMI 1e12")
    assert closed.count("GP") == 2 and "LIC" not in closed
    series = figures(simulate(closed, tmp_path, "series"))
    unit = tables.load("tt").mim_unit
    expected = 1 + bias[PAIR]["cgg"] / ((16 + 4 + 6 + 1) * unit)
    ratio = series["noise_1k_nv"] / held["noise_1k_nv"]
    print(f"\nseries source over held inputs at 1 kHz: {ratio:.4f}, 1 + Cgg/(C_I + C_sum) = {expected:.4f}")
    assert ratio == pytest.approx(expected, rel=0.03)
    assert ratio > 1.05


# THE BENCH'S FIGURES

def test_shares_add_up_and_the_sinks_lead(bench):
    printed, totals = bench
    found = post.shares(*post.parse(totals))
    assert sum(value for name, value in found.items() if name != "total") == pytest.approx(100, abs=1e-6)
    assert found["total"] == pytest.approx(100, abs=0.5)
    assert found["sink"] == max(value for name, value in found.items() if name != "total")
    assert found["tail"] < 1e-6 and found["bias"] < 1e-6, "common-mode noise reached the differential output"
    assert printed["noise_1k_nv"] > printed["noise_100k_nv"] > 0


def test_a_sweep_off_the_band_voids_the_run(netlists, tmp_path):
    text = DECK.read_text().replace("dec 100 20 20k 1", "dec 100 20 19k 1")
    with pytest.raises(TableError, match="20 Hz to 20 kHz"):
        simulate(text, tmp_path, "off_band")


def test_densities_off_their_frequencies_void_the_run(netlists, tmp_path):
    text = DECK.read_text().replace("lin 2 1k 100k", "lin 2 1k 90k")
    with pytest.raises(TableError, match="1 kHz and 100 kHz"):
        simulate(text, tmp_path, "off_density")


# SHARE PARSER

TOTALS = """\
inoise_total = 5.0e-06
inoise_total.m.xota.xminp.msky130_fd_pr__pfet_01v8 = 3.0e-06
inoise_total.m.xota.xminp.msky130_fd_pr__pfet_01v8.id = 1.0e-06
inoise_total.m.xota.xminp.msky130_fd_pr__pfet_01v8.1overf = 2.8284271e-06
inoise_total.m.xota.xmsinkp.msky130_fd_pr__nfet_01v8 = 4.0e-06
inoise_total.m.xcmfb.xmnop.msky130_fd_pr__nfet_01v8 = 0.0
onoise_total = 1.0e-02
onoise_total.m.xota.xminp.msky130_fd_pr__pfet_01v8 = 6.0e-03
"""


def test_parser_groups_the_devices():
    total, devices = post.parse(TOTALS)
    assert total == 5e-6
    assert set(devices) == {"m.xota.xminp.msky130_fd_pr__pfet_01v8", "m.xota.xmsinkp.msky130_fd_pr__nfet_01v8",
                            "m.xcmfb.xmnop.msky130_fd_pr__nfet_01v8"}
    found = post.shares(total, devices)
    assert found["pair"] == pytest.approx(36.0)
    assert found["sink"] == pytest.approx(64.0)
    assert found["total"] == pytest.approx(100.0)


@pytest.mark.parametrize("broken, message", [
    ("", "no inoise_total line"),
    (TOTALS.replace("inoise_total = 5.0e-06\n", ""), "no inoise_total line"),
    (TOTALS.replace("= 4.0e-06", "= 4.0e-0x"), "garbled"),
    (TOTALS + "Error: something\n", "garbled"),
    (TOTALS + "inoise_total = 5.0e-06\n", "twice"),
    (TOTALS.replace("= 4.0e-06", "= nan"), "garbled"),
    ("inoise_total = 5.0e-06\n", "no inoise_total.DEVICE lines"),
    (TOTALS.replace("xmsinkp", "xmnew"), "in no group"),
    (TOTALS.replace("inoise_total.m.xota.xmsinkp.msky130_fd_pr__nfet_01v8 = 4.0e-06\n", ""), "add up to 36.00 %"),
])
def test_parser_fails_on_garbled_or_missing_input(broken, message):
    with pytest.raises(post.ShareError, match=message):
        post.shares(*post.parse(broken))


def test_post_fails_on_a_missing_file(tmp_path, capsys):
    assert post.main([str(tmp_path / post.TOTALS)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_post_prints_every_group(tmp_path, capsys):
    path = tmp_path / post.TOTALS
    path.write_text(TOTALS)
    assert post.main([str(path)]) == 0
    printed = dict(FIGURE.findall(capsys.readouterr().out))
    assert list(printed) == [f"share_{name}_pct" for name in (*post.ORDER, "total")]


# EXTRACTED CELLS
# On extracted cells the OTA's devices are X0, X1 and so on, and the post reads their nets from the run's
# cells.spice, which signoff writes beside the totals.

EXTRACTED_CELLS = """\
* ota, extracted by Magic
.subckt ota INP INN OUTP OUTN VCMC VBIAS IBIAS VDDA VSS
X0 common INP foldn common sky130_fd_pr__pfet_01v8 w=5 l=0.5
X1 foldp VCMC VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10
X2 csn vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10
.ends
.subckt cmfb OUTP OUTN VCM VBIAS VCMC P1 P1D P2 P2D RST VDDD VSS
X0 yp P1 VCMC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""

EXTRACTED_TOTALS = """\
inoise_total = 5.0e-06
inoise_total.m.xota.x0.msky130_fd_pr__pfet_01v8 = 3.0e-06
inoise_total.m.xota.x1.msky130_fd_pr__nfet_01v8 = 4.0e-06
inoise_total.m.xota.x3.msky130_fd_pr__nfet_01v8 = 0.0
inoise_total.m.xcmfb.x0.msky130_fd_pr__nfet_01v8 = 0.0
"""


@pytest.mark.parametrize("nets, group", [
    (("common", "inp", "foldn"), "pair"), (("foldn", "inn", "common"), "pair"),
    (("foldp", "vcmc", "vss"), "sink"), (("vss", "vcmc", "foldn"), "sink"),
    (("csp", "vbp", "vdda"), "source"), (("vdda", "vbp", "csn"), "source"),
    (("common", "vbp", "vdda"), "tail"),
    (("outp", "vbpc", "csp"), "pcascode"), (("foldn", "vbnc", "outn"), "ncascode"),
    (("vbp", "vbp", "vdda"), "bias"), (("vbias", "vbnc", "repd"), "bias"), (("outp", "outp", "outp"), "bias"),
])
def test_extracted_devices_fall_in_their_groups(nets, group):
    assert post.classify(*nets) == group


def test_an_extracted_device_on_unknown_nets_fails():
    with pytest.raises(post.ShareError, match="fits no group"):
        post.classify("outp", "p1", "foldp")


def test_shares_of_an_extracted_run(tmp_path, capsys):
    (tmp_path / post.CELLS).write_text(EXTRACTED_CELLS)
    path = tmp_path / post.TOTALS
    path.write_text(EXTRACTED_TOTALS)
    assert post.main([str(path)]) == 0
    printed = {name: float(value) for name, value in FIGURE.findall(capsys.readouterr().out)}
    assert printed["share_pair_pct"] == pytest.approx(36.0, rel=1e-3)
    assert printed["share_sink_pct"] == pytest.approx(64.0, rel=1e-3)


def test_an_extracted_device_missing_from_the_cells_fails(tmp_path, capsys):
    (tmp_path / post.CELLS).write_text(EXTRACTED_CELLS.replace("X1 foldp VCMC VSS VSS", "X9 foldp VCMC VSS VSS"))
    path = tmp_path / post.TOTALS
    path.write_text(EXTRACTED_TOTALS)
    assert post.main([str(path)]) == 1
    assert "x1 is in no group" in capsys.readouterr().err


def test_extracted_devices_read_only_the_ota(tmp_path):
    (tmp_path / post.CELLS).write_text(EXTRACTED_CELLS)
    found = post.extracted_devices(tmp_path / post.CELLS)
    assert found == {"x0": ("common", "inp", "foldn"), "x1": ("foldp", "vcmc", "vss"), "x2": ("csn", "vbp", "vdda"),
                     "x3": ("vss", "vss", "vss")}
    assert post.extracted_devices(tmp_path / "none.spice") == {}
