"""Block netlist tests"""

import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from leakmux import ROOT, block
from leakmux.block import BlockError, check, read_verilog

CASES = Path(__file__).parent / "cases" / "block"
SYNTH = ROOT / "block" / "prbs7" / "synth.tcl"


def synthesise(rtl, netlist):
    result = subprocess.run(["yosys", "-q", "-c", str(SYNTH), "--", str(rtl), str(netlist)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    netlist = tmp_path_factory.mktemp("synth") / "prbs7_synth.v"
    result = synthesise(ROOT / "block" / "prbs7" / "prbs7.v", netlist)
    assert result.returncode == 0, result.stderr
    return netlist


@pytest.fixture(scope="module")
def liberty_files():
    return block.default_liberty()


def refused(path, liberty_files, **options):
    with pytest.raises(BlockError) as caught:
        check(path, liberty_files, **options)
    message = str(caught.value)
    print(message)
    return message


# the PRBS7 block through the project's Yosys script
def test_synthesised_netlist_passes(synthesised, liberty_files):
    found = check(synthesised, liberty_files)
    assert found == {"out_p": ["drive_p (lm_einvn_1 Z)"], "out_n": ["drive_n (lm_einvn_1 Z)"]}


def test_synthesised_cells(synthesised):
    module = read_verilog(synthesised)["prbs7"]
    counts = Counter(instance.cell for instance in module.instances)
    print(dict(counts))
    assert counts == {"lm_saff_1": 9, "lm_mux2_1": 11, "lm_xor2_1": 1, "lm_einvn_1": 2,
                      "sg13g2_tiehi": 1, "sg13g2_tielo": 1}
    register = {instance.name: instance.pins for instance in module.instances}
    assert [register[f"stage{stage}"]["Q"] for stage in range(1, 8)] == [[f"q{stage}"] for stage in range(1, 8)]
    assert register["feedback_xor"]["A"] == ["q3"] and register["feedback_xor"]["B"] == ["q7"]


@pytest.mark.miss("one lm_einvn_1 drives each output until lm_ebufn_1, lm_ebufn_2 and lm_einvn_2 are built")
def test_synthesised_outputs_have_two_drivers(synthesised, liberty_files):
    check(synthesised, liberty_files, drivers=2)


@pytest.mark.parametrize("name, words", [
    ("rtl_buffer_on_out_p.v", ["out_p is driven by buffer (sg13g2_buf_1)"]),
    ("rtl_two_drivers.v", ["multiple conflicting drivers", "shared", "first", "second"]),
    ("rtl_input_on_out_n.v", ["multiple conflicting drivers", "clk", "module input"]),
    ("rtl_no_out_n.v", ["out_n has no driver"]),
])
def test_synthesis_refuses(tmp_path, name, words):
    result = synthesise(CASES / name, tmp_path / "netlist.v")
    assert result.returncode != 0
    assert all(word in result.stderr for word in words)
    assert not (tmp_path / "netlist.v").exists()


def test_synthesis_takes_two_three_state_drivers(tmp_path, liberty_files):
    result = synthesise(CASES / "rtl_two_three_state.v", tmp_path / "netlist.v")
    assert result.returncode == 0
    assert "out_p driven by 2 lm_ three-state outputs" in result.stdout
    assert len(check(tmp_path / "netlist.v", liberty_files, drivers=2)["out_n"]) == 2


def test_synthesis_refuses_missing_rtl(tmp_path):
    result = synthesise(tmp_path / "missing.v", tmp_path / "netlist.v")
    assert result.returncode != 0 and "missing.v not found" in result.stderr


# driver count on the shared outputs, on both sides of the limit
def test_single_driver(liberty_files):
    assert check(CASES / "single_driver.v", liberty_files, drivers=1)["out_p"] == ["drive_p (lm_einvn_1 Z)"]
    message = refused(CASES / "single_driver.v", liberty_files, drivers=2)
    assert "out_p has 1 drivers" in message and "not 2" in message


def test_two_drivers_each(liberty_files):
    found = check(CASES / "two_three_state.v", liberty_files, drivers=2)
    assert found["out_p"] == ["drive_p (lm_einvn_1 Z)", "drive_p_strong (lm_einvn_1 Z)"]
    assert check(CASES / "two_three_state.v", liberty_files)["out_n"][1] == "drive_n_strong (lm_einvn_1 Z)"
    for drivers in (1, 3):
        message = refused(CASES / "two_three_state.v", liberty_files, drivers=drivers)
        assert "out_p has 2 drivers" in message and f"not {drivers}" in message


# ordinary drivers on the shared outputs
@pytest.mark.parametrize("name, words", [
    ("buffer_on_out_p.v", ["out_p is driven by buffer (sg13g2_buf_1 X)"]),
    ("ordinary_after_three_state.v", ["out_p is driven by buffer (sg13g2_buf_1 X)"]),
    ("ordinary_before_three_state.v", ["out_p is driven by buffer (sg13g2_buf_1 X)"]),
    ("lm_not_three_state.v", ["out_p is driven by pick (lm_mux2_1 X)"]),
    ("kit_three_state.v", ["out_p is driven by drive_p (sg13g2_ebufn_2 Z)"]),
    ("input_on_out_n.v", ["out_n is driven by input port clk"]),
    ("no_out_n.v", ["out_n has no driver"]),
    ("outputs_joined.v", ["out_n is joined to out_p"]),
])
def test_shared_output_refused(liberty_files, name, words):
    message = refused(CASES / name, liberty_files)
    assert all(word in message for word in words)


def test_shared_output_must_be_a_port(liberty_files):
    message = refused(CASES / "single_driver.v", liberty_files, shared_outputs=("out_p", "out_q"))
    assert "out_q is not an output port of prbs7" in message


# other nets with two drivers
@pytest.mark.parametrize("name, words", [
    ("two_drivers.v", ["net shared has 2 drivers", "first (sg13g2_inv_1 Y)", "second (sg13g2_inv_1 Y)"]),
    ("assign_joins_drivers.v", ["net q[1] has 2 drivers", "stage1 (lm_saff_1 Q)", "stage2 (lm_saff_1 Q)"]),
    ("constant_on_net.v", ["net level has 2 drivers", "invert (sg13g2_inv_1 Y)", "constant 1'b0"]),
])
def test_two_drivers_refused(liberty_files, name, words):
    message = refused(CASES / name, liberty_files)
    assert all(word in message for word in words)
    assert "out_p" not in message and "out_n" not in message


def test_openroad_form_is_read():
    module = read_verilog(CASES / "assign_joins_drivers.v")["prbs7"]
    assert module.ports == ["clk", "oe_b", "out_n", "out_p", "strong", "seed"]
    assert module.vectors["seed"] == [f"seed[{bit}]" for bit in range(7, 0, -1)]
    assert ("q[3]", "_04_", 34) in module.assigns and ("q[2]", "q[3]", 35) in module.assigns
    assert [instance.pins["QN"] for instance in module.instances[:2]] == [[], []]


# missing and garbled inputs
@pytest.mark.parametrize("name, words", [
    ("missing.v", ["missing.v not found"]),
    ("empty.v", ["empty.v: no module"]),
    ("garbled.v", ["garbled.v:9:", "drive_p", "expected , or )"]),
    ("no_endmodule.v", ["no_endmodule.v:9:", "no endmodule"]),
    ("behavioural.v", ["behavioural.v:10:", "always is not part of a gate-level netlist"]),
    ("unknown_cell.v", ["unknown_cell.v:10:", "sg13g2_inv_3", "none of the Liberty files"]),
    ("unknown_pin.v", ["unknown_pin.v:10:", "sg13g2_buf_1 has no pin Y"]),
])
def test_bad_netlist_refused(liberty_files, name, words):
    message = refused(CASES / name, liberty_files)
    assert all(word in message for word in words)


def test_missing_liberty_refused(tmp_path):
    message = refused(CASES / "single_driver.v", [tmp_path / "none.lib"])
    assert "none.lib not found" in message


def test_lm_cells_unknown_without_their_liberty(liberty_files):
    message = refused(CASES / "single_driver.v", liberty_files[1:])
    assert "lm_einvn_1" in message and "none of the Liberty files" in message


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BlockError, match="PDK_ROOT is not set"):
        block.default_liberty()


# command line
def test_command_line(capsys):
    assert block.main([str(CASES / "two_three_state.v"), "--drivers", "2"]) == 0
    assert "passes" in capsys.readouterr().out
    assert block.main([str(CASES / "buffer_on_out_p.v")]) == 1
    assert re.search(r"block: .*out_p is driven by buffer", capsys.readouterr().err)
