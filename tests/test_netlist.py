"""CDL reader tests"""

import re
from pathlib import Path

import pytest

from leakmux import ROOT, cli
from leakmux.netlist import NetlistError, read_cdl

CASES = Path(__file__).parent / "cases" / "netlist"


# the library's own schematics
def test_mux2_schematic():
    cell = read_cdl(ROOT / "cells" / "lm_mux2_1.cdl", "lm_mux2_1")
    assert cell.name == "lm_mux2_1"
    assert cell.ports == ("A0", "A1", "S", "X", "VDD", "VSS")
    assert cell.signal_ports == ["A0", "A1", "S", "X"]
    assert cell.directions["S"] == "I" and cell.directions["X"] == "O"
    assert len(cell.row("N")) == 6 and len(cell.row("P")) == 6
    devices = {device.name: device for device in cell.devices}
    assert (devices["MN2"].drain, devices["MN2"].gate, devices["MN2"].source) == ("mid", "sb", "n0")
    assert devices["MN5"].width == pytest.approx(0.74)
    assert devices["MP5"].width == pytest.approx(1.12)
    assert all(device.length == pytest.approx(0.13) for device in cell.devices)
    assert all(device.bulk == ("VSS" if device.kind == "N" else "VDD") for device in cell.devices)


def test_einvn_schematic():
    cell = read_cdl(ROOT / "cells" / "lm_einvn_1.cdl", "lm_einvn_1")
    assert cell.ports == ("A", "TE_B", "Z", "VDD", "VSS")
    assert cell.directions == {"A": "I", "TE_B": "I", "Z": "O", "VDD": "B", "VSS": "B"}
    assert len(cell.devices) == 10
    assert sorted(device.gate for device in cell.row("P")) == ["A", "A", "TE_B", "TE_B", "TE_B"]
    widths = {device.name: device.width for device in cell.devices}
    assert widths["MN1A"] == pytest.approx(0.70) and widths["MP1A"] == pytest.approx(1.12)


def test_continuation_and_units():
    cell = read_cdl(CASES / "inverter.cdl")
    assert [device.name for device in cell.devices] == ["MN0", "MP0"]
    assert cell.devices[0].length == pytest.approx(0.13)
    assert cell.devices[1].width == pytest.approx(0.40)


def test_fingers_read_with_the_total_width():
    cell = read_cdl(CASES / "fingers.cdl")
    devices = {device.name: device for device in cell.devices}
    print(devices)
    assert devices["MN0"].fingers == 2
    assert devices["MN0"].width == pytest.approx(0.80)
    assert devices["MP0"].fingers == 1 and devices["MP0"].width == pytest.approx(0.40)


def test_two_fingers_pass_the_device_check():
    # two_fingers.cdl has ng=2 on line 3 but no *.PININFO, so only its ports are refused
    path = CASES / "two_fingers.cdl"
    with pytest.raises(NetlistError) as caught:
        read_cdl(path)
    message = str(caught.value)
    print(message)
    assert "port A has no direction" in message
    assert "ng=" not in message and not re.search(rf"{re.escape(str(path))}:\d", message)


def test_wrong_cell_name_is_refused():
    path = ROOT / "cells" / "lm_mux2_1.cdl"
    with pytest.raises(NetlistError) as caught:
        read_cdl(path, "lm_einvn_1")
    assert str(path) in str(caught.value) and "lm_einvn_1" in str(caught.value)


# broken schematics
@pytest.mark.parametrize("name, line, words", [
    ("empty.cdl", None, ["no .SUBCKT"]),
    ("no_subckt.cdl", None, ["no .SUBCKT"]),
    ("no_ends.cdl", None, ["lm_case_inv", "no .ENDS"]),
    ("unknown_model.cdl", 3, ["unknown device model", "nch_case"]),
    ("bad_size.cdl", 4, ["size", "abc"]),
    ("no_fingers.cdl", 4, ["MN0", "ng=0", "whole number of fingers"]),
    ("word_fingers.cdl", 5, ["MP0", "ng=x", "whole number of fingers"]),
    ("multiplier.cdl", 4, ["MN0", "m=2", "fingers (ng)"]),
    ("floating_port.cdl", None, ["port B", "not connected"]),
    ("nmos_bulk.cdl", 3, ["MN0", "bulk", "sub"]),
    ("two_subckt.cdl", 6, ["second .SUBCKT"]),
    ("outside.cdl", 6, ["outside the .SUBCKT"]),
])
def test_broken_schematic_is_refused(name, line, words):
    path = CASES / name
    with pytest.raises(NetlistError) as caught:
        read_cdl(path)
    message = str(caught.value)
    print(message)
    assert str(path) in message
    if line is not None:
        assert f"{path}:{line}:" in message
    for word in words:
        assert word in message


def test_missing_schematic_is_refused(tmp_path):
    path = tmp_path / "lm_absent_1.cdl"
    with pytest.raises(NetlistError) as caught:
        read_cdl(path)
    assert str(path) in str(caught.value) and "not found" in str(caught.value)


def test_line_numbers_count_continuation_lines():
    # the bad width sits on the fifth line of the file, after one continuation line
    path = CASES / "continued.cdl"
    with pytest.raises(NetlistError) as caught:
        read_cdl(path)
    print(caught.value)
    assert f"{path}:5:" in str(caught.value)


# command line
def test_build_without_schematic_keeps_other_views(tmp_path, capsys):
    gds, lef = tmp_path / "gds", tmp_path / "lef"
    options = ["--gds", str(gds), "--lef", str(lef)]

    # build a good cell first
    assert cli.main(["build", "lm_mux2_1", *options]) == 0
    good = {path.name: path.read_bytes() for path in (gds / "lm_mux2_1.gds", lef / "lm_mux2_1.lef")}
    assert all(good.values())
    capsys.readouterr()

    # build a cell that has no schematic
    status = cli.main(["build", "lm_absent_1", *options])
    output = capsys.readouterr()
    print(output.err)
    assert status != 0
    assert "lm_absent_1" in output.err + output.out
    assert sorted(path.name for path in gds.iterdir()) == ["lm_mux2_1.gds"]
    assert sorted(path.name for path in lef.iterdir()) == ["lm_mux2_1.lef"]
    assert (gds / "lm_mux2_1.gds").read_bytes() == good["lm_mux2_1.gds"]
    assert (lef / "lm_mux2_1.lef").read_bytes() == good["lm_mux2_1.lef"]
