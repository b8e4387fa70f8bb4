import subprocess
import sys

import pytest

from mirscap.checks import balance
from mirscap.checks.balance import BalanceError
from mirscap.model.corners import ROOT

FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"
PAIR_C = FIXTURES / "extracted_diff_pair_pfet_w40_l1_f8_c.spice"
INPUT_PAIR_C = FIXTURES / "extracted_diff_pair_pfet_w100_l0p5_f20_c.spice"
INPUT_PAIR_RC = FIXTURES / "extracted_diff_pair_pfet_w100_l0p5_f20_rc.spice"
MIRROR_RC = FIXTURES / "extracted_current_mirror_nfet_r4_w5_l2_rc.spice"
SIDES = CASES / "balance_sides.spice"


def run(capsys, *arguments):
    status = balance.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


def verdict(output, pair):
    return next(line for line in output.splitlines() if line.startswith(pair + " "))


def hand_total(path, lines):
    """The sum of C lines copied by hand, each checked to be in the netlist as written."""
    text = path.read_text().splitlines()
    for line in lines:
        assert line in text, f"{line!r} is not in {path.name}"
    return sum(float(line.split()[3]) for line in lines)


# NUMBERS

@pytest.mark.parametrize("text, value", [
    ("3.85738e-15", 3.85738e-15),
    ("6f", 6e-15),
    ("0.004p", 4e-15),
    ("2n", 2e-9),
    ("5u", 5e-6),
    ("7m", 7e-3),
    ("1.5k", 1.5e3),
    ("2meg", 2e6),
    ("2MEG", 2e6),
    ("1mil", 25.4e-6),
    ("100fF", 100e-15),
    ("0.09801PF", 98.01e-15),
    (".5f", 0.5e-15),
    ("-1e-16", -1e-16),
])
def test_spice_numbers(text, value):
    assert balance.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.0.2f", "abc", "f", "", "1,5f", "{2*c}", "4e-15*2"])
def test_garbled_numbers_are_not_read(text):
    assert balance.spice_number(text) is None


def test_continuation_line_is_joined():
    netlist = balance.read(SIDES)
    assert next(capacitor for capacitor in netlist.capacitors if capacitor.name == "C3").farads == 5e-15
    assert next(device for device in netlist.transistors if device.name == "X2").diffusion["ad"] == 0.75


# HAND COUNTS

def test_pair_against_hand_count_of_c_extraction():
    """DA and DB of the w40 pair, each the sum of the C lines that name it, the DA-DB line on both sides."""
    drain_a = [
        "Cw0 B DA 3.85738e-15",
        "Cw6 DA DB 2.38192e-15",
        "Cw7 DA GA 2.24398e-15",
        "Cw8 DA GB 1.242e-17",
        "Cw9 DA S 5.02808e-15",
    ]
    drain_b = [
        "Cw1 B DB 1.98326e-15",
        "Cw6 DA DB 2.38192e-15",
        "Cw10 DB GA 2.684e-17",
        "Cw11 DB GB 2.20768e-15",
        "Cw12 DB S 2.80665e-15",
        "Cw13 DB untied_substrate 5.0067e-16",
    ]
    netlist = balance.read(PAIR_C)
    side_a, side_b = balance.side(netlist, "DA"), balance.side(netlist, "DB")
    assert side_a.farads == pytest.approx(hand_total(PAIR_C, drain_a), rel=1e-12)
    assert side_b.farads == pytest.approx(hand_total(PAIR_C, drain_b), rel=1e-12)
    assert (side_a.lines, side_b.lines) == (len(drain_a), len(drain_b))

    larger, difference, percent = balance.imbalance(side_a, side_b)
    expected = hand_total(PAIR_C, drain_a) - hand_total(PAIR_C, drain_b)
    assert larger.net == "DA"
    assert difference == pytest.approx(expected, rel=1e-9)
    assert percent == pytest.approx(100 * expected / hand_total(PAIR_C, drain_a), rel=1e-9)


def test_net_against_hand_count_of_rc_extraction():
    """IN of the rc mirror is split into the nodes IN__label1xn0 and IN__label1xt0, and both are added."""
    mirror_input = [
        "Cw4 B IN__label1xn0 4.554e-16",
        "Cw5 B IN__label1xt0 1.518e-16",
        "Cw13 G__label3xn5 IN__label1xn0 9.76425e-17",
        "Cw16 G__label3xt1 IN__label1xn0 9.76425e-17",
        "Cw19 G__label3xt5 IN__label1xn0 9.76425e-17",
        "Cw22 G__label3xt8 IN__label1xt0 9.76425e-17",
        "Cw25 IN__label1xn0 OUT__label2xn1 6.6065e-16",
        "Cw26 IN__label1xn0 OUT__label2xn3 6.6065e-16",
        "Cw27 IN__label1xn0 OUT__label2xn5 6.6065e-16",
        "Cw28 IN__label1xn0 S__label0xn10 6.6336e-16",
        "Cw29 IN__label1xn0 S__label0xn2 6.6336e-16",
        "Cw30 IN__label1xn0 S__label0xn6 6.6336e-16",
        "Cw31 IN__label1xt0 OUT__label2xn5 6.6065e-16",
        "Cw32 IN__label1xt0 S__label0xt10 6.6336e-16",
    ]
    side = balance.side(balance.read(MIRROR_RC), "IN")
    assert side.farads == pytest.approx(hand_total(MIRROR_RC, mirror_input), rel=1e-12)
    assert (side.nodes, side.lines) == (2, len(mirror_input))


def test_rc_and_c_extractions_of_one_cell_agree():
    """The rc netlist spreads each net's capacitance over up to four of its nodes, rounded to 6 digits."""
    split, whole = balance.read(INPUT_PAIR_RC), balance.read(INPUT_PAIR_C)
    for net in ("DA", "DB", "GA", "GB", "S", "B"):
        assert balance.side(split, net).farads == pytest.approx(balance.side(whole, net).farads, rel=1e-5)
        assert balance.side(split, net).nodes > 1
        assert balance.side(whole, net).nodes == 1


def test_rc_node_belongs_to_net_before_double_underscore():
    assert balance.net_of("DA__label1xn30") == "da"
    assert balance.net_of("OUTP__label6xt0") == "outp"
    assert balance.net_of("x1_n") == "x1_n"
    netlist = balance.read(SIDES)
    assert balance.side(netlist, "OUT").farads == pytest.approx(50e-15, rel=1e-12)
    assert balance.side(netlist, "OUT").nodes == 3
    assert balance.side(netlist, "OUTP").farads == pytest.approx(50e-15, rel=1e-12)


def test_net_names_are_not_case_sensitive():
    netlist = balance.read(PAIR_C)
    assert balance.side(netlist, "da").farads == balance.side(netlist, "DA").farads


# WIRING ONLY

def test_totals_count_wiring_capacitance_only():
    """A and B are on a MOS each, whose gate and junction capacitance is in the model, so only C lines count."""
    netlist = balance.read(SIDES)
    assert balance.side(netlist, "A").farads == pytest.approx(10e-15, rel=1e-12)
    assert balance.side(netlist, "B").farads == pytest.approx(9e-15, rel=1e-12)


def test_help_says_wiring_capacitance_only(capsys):
    with pytest.raises(SystemExit) as stop:
        balance.main(["--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "Only wiring capacitance is counted" in text
    assert "Device capacitance (gate, overlap, junction) is in the MOS models and is not counted" in text


# DIFFUSION

def test_diffusion_of_drain_and_source_terminals():
    """X1 (m=2) has its drain on A and its source on B, and X2 its drain on B."""
    netlist = balance.read(SIDES)
    assert balance.side(netlist, "A").diffusion == {"ad": 1.0, "as": 0.0, "pd": 6.0, "ps": 0.0}
    assert balance.side(netlist, "B").diffusion == {"ad": 0.75, "as": 0.5, "pd": 4.0, "ps": 4.0}


def test_input_pair_drains_differ_in_diffusion():
    """Each row ends on DA, so DA has the two end dummies' drain diffusion on top of the 20 fingers' share."""
    netlist = balance.read(INPUT_PAIR_RC)
    drain_a, drain_b = balance.side(netlist, "DA").diffusion, balance.side(netlist, "DB").diffusion
    assert drain_a["ad"] + drain_a["as"] == pytest.approx(17.25)
    assert drain_b["ad"] + drain_b["as"] == pytest.approx(15.0)


def test_partial_diffusion_fails(tmp_path):
    path = tmp_path / "partial.spice"
    path.write_text(".subckt partial A B\nC1 A B 1f\nX1 A B A B sky130_fd_pr__nfet_01v8 ad=1 as=1 w=1 l=1\n.ends\n")
    with pytest.raises(BalanceError, match="has ad, as but not all of ad, as, pd, ps"):
        balance.read(path)


# BOUND

@pytest.mark.parametrize("pair", ["A:B", "B:A"])
def test_larger_side_is_picked_in_either_order(capsys, pair):
    status, output, _ = run(capsys, SIDES, "--pair", pair)
    assert status == 1
    assert verdict(output, pair).split() == [pair, "A", "1.000", "10.00", "OVER", "2", "%"]


def test_just_past_bound_is_flagged(capsys):
    status, output, _ = run(capsys, SIDES, "--pair", "P:Q")
    assert status == 1
    assert verdict(output, "P:Q").split() == ["P:Q", "P", "2.010", "2.01", "OVER", "2", "%"]
    assert output.splitlines()[-1] == "balance: 1 of 1 pairs over 2 %"


def test_just_inside_bound_passes(capsys):
    status, output, _ = run(capsys, SIDES, "--pair", "P:R")
    assert status == 0
    assert verdict(output, "P:R").split() == ["P:R", "P", "1.990", "1.99", "ok"]
    assert output.splitlines()[-1] == "balance: every pair within 2 %"


def test_bound_option(capsys):
    status, output, _ = run(capsys, SIDES, "--pair", "P:Q", "--bound", "2.5")
    assert status == 0
    assert verdict(output, "P:Q").split()[-1] == "ok"


def test_every_pair_is_reported(capsys):
    status, output, _ = run(capsys, SIDES, "--pair", "P:R", "--pair", "A:B", "--pair", "OUT:OUTP")
    assert status == 1
    assert [verdict(output, pair).endswith("ok") for pair in ("P:R", "A:B", "OUT:OUTP")] == [True, False, True]
    assert verdict(output, "A:B").endswith("OVER 2 %")
    assert output.splitlines()[-1] == "balance: 1 of 3 pairs over 2 %"


# FAILURES

@pytest.mark.parametrize("path, pair, message", [
    (SIDES, "A:NOSUCH", "no net NOSUCH in balance_sides"),
    (SIDES, "A:G", "the net G is in balance_sides, but no C element touches it"),
    (CASES / "balance_garbled.spice", "A:B", "balance_garbled.spice:4: cannot read the value '1.0.2f' of C2"),
    (CASES / "balance_missing.spice", "A:B", "cannot read the netlist (No such file or directory)"),
    (CASES / "balance_empty.spice", "A:B", "the netlist is empty"),
    (CASES / "balance_no_capacitance.spice", "A:B", "holds no C element"),
])
def test_unreadable_input_fails_with_message(capsys, path, pair, message):
    assert path.exists() == (path.name != "balance_missing.spice")
    status, output, error = run(capsys, path, "--pair", pair)
    assert status == 2
    assert output == ""
    assert error.startswith("balance: ERROR ") and message in error


@pytest.mark.parametrize("pair", ["A", "A:B:C", ":B", "A:A", "A__x:B"])
def test_malformed_pair_fails(capsys, pair):
    with pytest.raises(SystemExit) as stop:
        balance.main([str(SIDES), "--pair", pair])
    assert stop.value.code == 2
    assert "--pair" in capsys.readouterr().err


def test_garbled_line_fails_from_the_command_line():
    result = subprocess.run([sys.executable, "-m", "mirscap.checks.balance", str(CASES / "balance_garbled.spice"),
                             "--pair", "A:B"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "cannot read the value '1.0.2f' of C2" in result.stderr
