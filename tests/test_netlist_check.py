import os
import re
import shutil
import subprocess

import pytest

from mirscap.checks import netlist
from mirscap.checks.netlist import NetlistError
from mirscap.model import ota
from mirscap.model.corners import ROOT

SYMBOL = ROOT / "xschem" / "ota.sym"


@pytest.fixture
def built(built_netlists, tmp_path):
    """A copy of the built ota netlist and its symbol."""
    shutil.copy(built_netlists / "ota.spice", tmp_path / "ota.spice")
    shutil.copy(SYMBOL, tmp_path / "ota.sym")
    return tmp_path


def edited(folder, old, new, count=1):
    path = folder / "ota.spice"
    text = path.read_text()
    assert old in text, f"{old!r} is not in the built netlist"
    path.write_text(text.replace(old, new, count))
    return path


def test_built_netlist_passes(built):
    assert netlist.check(built / "ota.spice", built / "ota.sym", "ota") == []


def test_symbol_pins_in_order():
    assert netlist.symbol_pins(SYMBOL) == ["INP", "INN", "OUTP", "OUTN", "VCMC", "VBIAS", "IBIAS", "VDDA", "VSS"]


def test_ports_in_another_order_fail(built):
    path = edited(built, ".subckt ota INP INN ", ".subckt ota INN INP ")
    problems = netlist.check(path, built / "ota.sym", "ota")
    assert len(problems) == 1 and "differ from the symbol's pins" in problems[0]


def tail_line(folder):
    return next(line for line in (folder / "ota.spice").read_text().splitlines() if line.startswith("XMTAIL "))


def test_unresolved_width_fails(built):
    line = tail_line(built)
    path = edited(built, line, re.sub(r"\bW=\S+", "W=?", line))
    problems = netlist.check(path, built / "ota.sym", "ota")
    assert problems == [f"{path}: XMTAIL has W=?, which is not a positive number"]


def test_tcleval_left_fails(built):
    line = tail_line(built)
    path = edited(built, line, re.sub(r"\bL=\S+", lambda match: "L=tcleval([mirscap::length tail])", line))
    problems = netlist.check(path, built / "ota.sym", "ota")
    assert f"{path}: an attribute was left unresolved (tcleval or @ in the text)" in problems


def test_missing_netlist_fails(tmp_path):
    problems = netlist.check(tmp_path / "ota.spice", SYMBOL, "ota")
    assert len(problems) == 1 and "cannot read the netlist" in problems[0]


def test_symbol_without_pins_fails(built):
    symbol = built / "ota.sym"
    symbol.write_text("".join(line for line in SYMBOL.read_text().splitlines(keepends=True)
                              if not line.startswith("B 5 ")))
    with pytest.raises(NetlistError, match="the symbol has no pins"):
        netlist.check(built / "ota.spice", symbol, "ota")


def test_two_subckt_lines_fail(built):
    path = built / "ota.spice"
    path.write_text(path.read_text() + ".subckt spare A B\nR1 A B 1k\n.ends\n")
    problems = netlist.check(path, built / "ota.sym", "ota")
    assert problems == [f"{path}: 2 .subckt and 2 .ends lines, where one of each is wanted"]


def test_second_subckt_without_ends_fails(built):
    path = edited(built, "XMREF ", ".subckt spare A B\nXMREF ")
    problems = netlist.check(path, built / "ota.sym", "ota")
    assert problems and ".subckt" in problems[0]


def test_subcircuit_without_devices_fails(built):
    path = built / "ota.spice"
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    path.write_text(f"{header}\n\n.ends\n")
    problems = netlist.check(path, built / "ota.sym", "ota")
    assert problems == [f"{path}: the subcircuit holds no device"]


def test_main_reports_every_cell(built, monkeypatch, capsys):
    # main reads the symbols from xschem/ under the working folder, as make netlists runs it from the top.
    (built / "xschem").mkdir()
    shutil.copy(SYMBOL, built / "xschem" / "ota.sym")
    monkeypatch.chdir(built)
    assert netlist.main([str(built), "ota"]) == 0
    edited(built, ".subckt ota INP INN ", ".subckt ota INN INP ")
    assert netlist.main([str(built), "ota"]) == 1
    assert "FAIL" in capsys.readouterr().out
    (built / "xschem" / "ota.sym").write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    assert netlist.main([str(built), "ota"]) == 1
    assert "the symbol has no pins" in capsys.readouterr().out


# SIZES THROUGH XSCHEM

def netlist_with_sizes(tmp_path, sizes_text, cell="ota"):
    """xschem's netlist of a copy of the schematics that reads the given sizes file."""
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    (tmp_path / "mirscap" / "model").mkdir(parents=True)
    (tmp_path / "mirscap" / "model" / "ota_sizes.toml").write_text(sizes_text)
    (tmp_path / "home").mkdir()
    command = ["xschem", "-n", "-x", "-q", "-s", "--rcfile",
               f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/xschem/xschemrc",
               "--tcl", f"source {tmp_path / 'xschem' / 'sizes.tcl'}; set top_is_subckt 1",
               "--netlist_path", str(tmp_path), "--netlist_filename", f"{cell}.spice",
               str(tmp_path / "xschem" / f"{cell}.sch")]
    subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, timeout=120, cwd=tmp_path,
                   env={**os.environ, "HOME": str(tmp_path / "home")})
    return tmp_path / f"{cell}.spice"


def test_a_sizes_file_without_a_key_fails(tmp_path):
    text = ota.SIZES_FILE.read_text().replace("capacitor_side = ", "capacitor = ")
    path = netlist_with_sizes(tmp_path, text, "cmfb")
    problems = netlist.check(path, ROOT / "xschem" / "cmfb.sym", "cmfb")
    assert any("W=?" in problem for problem in problems)


def test_a_sizes_file_without_the_replica_cascode_fails(tmp_path):
    text = ota.SIZES_FILE.read_text().replace("replica_cascode_width = ", "replica_cascode = ")
    path = netlist_with_sizes(tmp_path, text)
    problems = netlist.check(path, ROOT / "xschem" / "ota.sym", "ota")
    assert f"{path}: XMREPC has W=?, which is not a positive number" in problems


def test_a_garbled_sizes_file_fails(tmp_path):
    text = ota.SIZES_FILE.read_text().replace("[device.pair]", "[device.pair")
    path = netlist_with_sizes(tmp_path, text)
    problems = netlist.check(path, ROOT / "xschem" / "ota.sym", "ota")
    assert problems
