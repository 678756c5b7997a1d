"""Specify chooser and Verilog writer tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from leakmux import ROOT, liberty, spice, views
from leakmux.views import ViewError, choose

CASES = Path(__file__).parent / "cases" / "views"
CORNERS = {"tt": CASES / "tt.lib", "ss": CASES / "ss.lib"}
CELLS = ["lm_mux2_1", "lm_einvn_1", "lm_xor2_1", "lm_saff_1"]
STEP = 0.001


# chooser: unequal ranges in both orders
@pytest.mark.parametrize("ranges", [
    {"tt": (0.020, 0.300), "ss": (0.050, 0.500)},
    {"ss": (0.050, 0.500), "tt": (0.020, 0.300)},
    {"tt": (0.050, 0.500), "ss": (0.020, 0.300)},
])
def test_value_lies_in_both_ranges(ranges):
    middle = choose(ranges, STEP)
    assert all(low <= middle <= high for low, high in ranges.values())
    assert middle == pytest.approx(0.175)

    # a preferred value outside the overlap goes to its nearer end, never to an end of one range alone
    assert choose(ranges, STEP, preferred=0.030) == pytest.approx(0.050)
    assert choose(ranges, STEP, preferred=0.400) == pytest.approx(0.300)
    assert choose(ranges, STEP, preferred=0.123) == pytest.approx(0.123)


def test_value_lies_in_three_ranges():
    ranges = {"tt": (0.02, 0.30), "ff": (0.01, 0.12), "ss": (0.05, 0.50)}
    assert choose(ranges, STEP, preferred=0.2) == pytest.approx(0.12)
    assert choose(ranges, STEP, preferred=0.0) == pytest.approx(0.05)


def test_negative_ranges_of_a_hold():
    ranges = {"tt": (-0.060, 0.005), "ss": (-0.086, 0.018)}
    assert choose(ranges, STEP, preferred=-0.1) == pytest.approx(-0.060)
    assert choose(ranges, STEP, preferred=0.1) == pytest.approx(0.005)


@pytest.mark.parametrize("ranges", [
    {"tt": (0.020, 0.100), "ss": (0.121, 0.500)},
    {"ss": (0.121, 0.500), "tt": (0.020, 0.100)},
])
def test_disjoint_ranges_fail_naming_arc_and_corners(ranges):
    with pytest.raises(ViewError) as caught:
        choose(ranges, STEP, what="lm_mux2_1 (A0 => X) rise")
    message = str(caught.value)
    print(message)
    assert message.startswith("lm_mux2_1 (A0 => X) rise: no value lies in every range")
    assert "tt 0.02 to 0.1" in message and "ss 0.121 to 0.5" in message


def test_ranges_that_touch_at_a_point():
    # 0.121 / 0.001 is not exactly 121 in binary, so a rounding of it must not lose the point
    assert choose({"tt": (0.020, 0.121), "ss": (0.121, 0.500)}, STEP, preferred=0.07) == pytest.approx(0.121)
    assert choose({"tt": (0.3, 0.7), "ss": (0.1, 0.3)}, STEP) == pytest.approx(0.3)


def test_ranges_that_miss_by_one_step():
    with pytest.raises(ViewError, match="no value lies in every range"):
        choose({"tt": (0.020, 0.120), "ss": (0.121, 0.500)}, STEP)


def test_overlap_between_two_steps_fails():
    # the overlap 0.1202 to 0.1205 holds no whole picosecond, which a 1ps precision could write
    with pytest.raises(ViewError, match="between two steps"):
        choose({"tt": (0.020, 0.1205), "ss": (0.1202, 0.500)}, STEP)


def test_garbled_ranges_fail():
    with pytest.raises(ViewError, match="runs backwards"):
        choose({"tt": (0.3, 0.1)}, STEP)
    with pytest.raises(ViewError, match="not a number"):
        choose({"tt": (math.nan, 0.1)}, STEP)
    with pytest.raises(ViewError, match="no range"):
        choose({}, STEP)
    with pytest.raises(ViewError, match="unbounded"):
        choose({"Verilog": (0.0, math.inf)}, STEP)


# conditions
@pytest.mark.parametrize("when, expected", [
    ("!A0&A1", "!A0 && A1"),
    ("(A0 * !A1)", "A0 && !A1"),
    ("A B", "A && B"),
    ("(A+B)^C", "(A || B) ^ C"),
    ("(A|B)&(C|D)", "(A || B) && (C || D)"),
])
def test_condition(when, expected):
    assert views.condition(when, "case") == expected


def test_unreadable_condition_fails():
    with pytest.raises(ViewError, match="cannot read the condition"):
        views.condition("A $ B", "case")


# writer on the hand-made Liberty
def written(tmp_path, cells=CELLS, corners=CORNERS, body=ROOT / "verilog", **options):
    texts = views.write_all(cells, corners, body, tmp_path, **options)
    return {cell: (tmp_path / f"{cell}.v").read_text() for cell in texts}


def specify(text):
    block = re.search(r"\n  specify\n(.*?)  endspecify\n", text, re.S)
    assert block, "no specify block"
    return [line.strip() for line in block[1].splitlines()]


def test_specify_values_by_hand(tmp_path):
    # tt(slew, load) = base + a * load + b * slew and ss = 1.6 tt + 0.02 in the cases, so most values are the
    # ss minimum rounded up to 1 ps (the tt entry at the second slew and load lies below it); the hold keeps
    # that tt entry, which lies inside both ranges
    texts = written(tmp_path)
    assert specify(texts["lm_einvn_1"]) == [
        "(A => Z) = (0.075, 0.066);",
        "(TE_B => Z) = (0.107, 0.098, 0.078, 0.107, 0.086, 0.098);",
    ]
    assert specify(texts["lm_saff_1"]) == [
        "(posedge CLK => (Q +: D)) = (0.170, 0.161);",
        "(posedge CLK => (QN -: D)) = (0.186, 0.177);",
        "$setuphold(posedge CLK, posedge D, 0.052, -0.020);",
        "$setuphold(posedge CLK, negedge D, 0.062, -0.025);",
        "$width(posedge CLK, 0.148);",
        "$width(negedge CLK, 0.132);",
    ]
    assert specify(texts["lm_mux2_1"]) == [
        "(A0 => X) = (0.091, 0.107);",
        "(A1 => X) = (0.094, 0.110);",
        "if (!A0 && A1) (S => X) = (0.123, 0.139);",
        "if (A0 && !A1) (S => X) = (0.131, 0.147);",
        "ifnone (S => X) = (0.131, 0.147);",
    ]
    assert specify(texts["lm_xor2_1"]) == ["(A => X) = (0.139, 0.122);", "(B => X) = (0.142, 0.125);"]


def test_pulse_width_below_zero_is_raised_to_zero(tmp_path):
    # the high pulse tables run from 0.16 down to -0.71 (tt) and -1.116 (ss), and the tt entry at the second
    # slew is -0.04, which Verilog cannot take as a width
    texts = written(tmp_path, ["lm_saff_1"], {"tt": CASES / "tt_negative_width.lib", "ss": CASES / "ss_negative_width.lib"})
    assert "$width(posedge CLK, 0.000);" in specify(texts["lm_saff_1"])


def test_first_line_and_kept_body(tmp_path):
    texts = written(tmp_path)
    for cell, text in texts.items():
        first = text.splitlines()[0]
        assert first.startswith("// Generated by python -m leakmux.views from tests/cases/views/tt.lib (tt)")
        original = (ROOT / "verilog" / f"{cell}.v").read_text()
        specify = r"\n\n" + re.escape(views.LABEL) + r"\n  specify\n.*?  endspecify\n"
        if original.startswith(views.MARK):
            original = original.split("\n", 1)[1]
        original = re.sub(specify, "\n", original, flags=re.S)
        without = re.sub(specify, "\n", text.split("\n", 1)[1], flags=re.S)
        assert without == original, f"{cell}: the module body changed"
        assert "`timescale 1ns/1ps" in text


def test_written_twice_is_the_same(tmp_path):
    first = written(tmp_path / "first")
    again = written(tmp_path / "again", body=tmp_path / "first")
    assert again == first


def test_nothing_written_when_one_cell_fails(tmp_path):
    corners = {"tt": CASES / "tt.lib", "ss": CASES / "ss_mux_only.lib"}
    with pytest.raises(ViewError, match="no cell lm_einvn_1"):
        views.write_all(["lm_mux2_1", "lm_einvn_1"], corners, ROOT / "verilog", tmp_path)
    assert not list(tmp_path.glob("*.v"))


# failures with a clear message
def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ViewError, match=r"Liberty missing for corner ss: .*nothing\.lib"):
        views.write_all(CELLS, {"tt": CASES / "tt.lib", "ss": tmp_path / "nothing.lib"}, ROOT / "verilog", tmp_path)


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(ViewError, match="garbled.lib"):
        views.write_all(["lm_xor2_1"], {"tt": CASES / "tt.lib", "ss": CASES / "garbled.lib"}, ROOT / "verilog", tmp_path)


def test_missing_arc_fails(tmp_path):
    with pytest.raises(ViewError) as caught:
        written(tmp_path, ["lm_einvn_1"], {"tt": CASES / "tt.lib", "ss": CASES / "ss_no_disable.lib"})
    print(caught.value)
    assert "ss_no_disable.lib: lm_einvn_1 (TE_B => Z)" in str(caught.value)
    assert str(caught.value).endswith("has no three_state_disable cell_rise, three_state_disable cell_fall")


def test_missing_arc_in_the_first_corner_fails(tmp_path):
    with pytest.raises(ViewError, match="tt_no_width.lib: lm_saff_1 has no pulse width of CLK, which the ss Liberty has"):
        written(tmp_path, ["lm_saff_1"], {"tt": CASES / "tt_no_width.lib", "ss": CASES / "ss.lib"})


def test_disjoint_tables_fail(tmp_path):
    with pytest.raises(ViewError) as caught:
        written(tmp_path, ["lm_xor2_1"], {"tt": CASES / "tt.lib", "ss": CASES / "ss_xor_disjoint.lib"})
    print(caught.value)
    assert str(caught.value).startswith("lm_xor2_1 (A => X) rise: no value lies in every range")
    assert re.search(r"\bss 0\.\d+ to", str(caught.value)) and re.search(r"\btt 0\.\d+ to", str(caught.value))


def test_missing_body_fails(tmp_path):
    with pytest.raises(ViewError, match="Verilog model missing: .*lm_xor2_1.v"):
        written(tmp_path, ["lm_xor2_1"], body=tmp_path)


def test_foreign_specify_block_fails(tmp_path):
    with pytest.raises(ViewError, match="a specify block that this writer did not write"):
        written(tmp_path, ["lm_xor2_1"], body=CASES / "body_with_specify")


def test_body_without_timescale_fails(tmp_path):
    with pytest.raises(ViewError, match="no `timescale"):
        written(tmp_path, ["lm_xor2_1"], body=CASES / "body_without_timescale")


def test_pin_that_is_no_port_fails(tmp_path):
    with pytest.raises(ViewError, match="Liberty pin A0 is not a port"):
        written(tmp_path, ["lm_xor2_1"], liberty_cells={"lm_xor2_1": "lm_mux2_1"})


def test_command_reports_failure(tmp_path, capsys):
    code = views.main(["lm_xor2_1", "--liberty", f"tt={CASES / 'tt.lib'}", "--liberty", f"ss={tmp_path / 'no.lib'}",
                       "--out", str(tmp_path)])
    assert code == 1
    assert "Liberty missing for corner ss" in capsys.readouterr().err


# Icarus runs the written delays
def simulate(tmp_path, model, bench):
    (tmp_path / "bench.v").write_text(bench)
    for flags in ([], ["-gspecify"]):
        run = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(tmp_path / "bench.vvp"),
                              str(tmp_path / "bench.v"), str(model)], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return [line for line in run.stdout.splitlines() if re.match(r"\d+\.\d{3} ", line)]


@pytest.mark.parametrize("flags", [[], ["-gspecify"]])
def test_icarus_compiles_every_model(tmp_path, flags):
    written(tmp_path)
    for cell in CELLS:
        run = subprocess.run(["iverilog", "-g2012", *flags, "-s", cell, "-o", str(tmp_path / f"{cell}.vvp"),
                              str(tmp_path / f"{cell}.v")], capture_output=True, text=True)
        assert run.returncode == 0, f"{cell}: {run.stderr}"


def test_icarus_three_state_delays(tmp_path):
    written(tmp_path, ["lm_einvn_1"])
    lines = simulate(tmp_path, tmp_path / "lm_einvn_1.v", """`timescale 1ns/1ps
module bench;
  reg A = 0, TE_B = 1;
  wire Z;
  lm_einvn_1 dut (.A(A), .TE_B(TE_B), .Z(Z));
  always @(Z) $display("%0.3f %b", $realtime, Z);
  initial begin
    #10 TE_B = 0;
    #10 A = 1;
    #10 TE_B = 1;
    #10 TE_B = 0;
    #10 $finish;
  end
endmodule
""")
    print(lines)
    # z to 1, 1 to 0, 0 to z and z to 0 from the six values (0.107, 0.098, 0.078, 0.107, 0.086, 0.098)
    assert lines[-4:] == ["10.107 1", "20.066 0", "30.078 z", "40.098 0"]


def test_icarus_flip_flop_delays(tmp_path):
    written(tmp_path, ["lm_saff_1"])
    lines = simulate(tmp_path, tmp_path / "lm_saff_1.v", """`timescale 1ns/1ps
module bench;
  reg CLK, D = 1;
  wire Q, QN;
  lm_saff_1 dut (.CLK(CLK), .D(D), .Q(Q), .QN(QN));
  always @(Q or QN) $display("%0.3f %b%b", $realtime, Q, QN);
  // the model stores X on the first edge from an unknown CLK, so CLK starts with a step to 0
  initial begin
    #1 CLK = 0;
    #9 CLK = 1;
    #10 CLK = 0; D = 0;
    #10 CLK = 1;
    #10 $finish;
  end
endmodule
""")
    print(lines)
    assert lines == ["10.170 1x", "10.177 10", "30.161 00", "30.186 01"]


# the kit's own Liberty, which has the same pins for three of the cells
def kit_corners():
    return {name: spice.kit_liberty(name) for name in ("tt", "ss")}


def test_kit_tables_hold_every_value(tmp_path):
    corners = kit_corners()
    names = {"lm_mux2_1": "sg13g2_mux2_1", "lm_xor2_1": "sg13g2_xor2_1"}
    texts = written(tmp_path, list(names), corners, liberty_cells=names)
    libraries = {corner: liberty.read(path) for corner, path in corners.items()}
    checked = 0
    for cell, text in texts.items():
        for line in specify(text):
            match = re.fullmatch(r"(?:if \((.*)\) |ifnone )?\((\w+) => (\w+)\) = \(([-\d., ]+)\);", line)
            assert match, line
            condition, related, pin = match.group(1, 2, 3)
            rise, fall = map(float, match[4].split(", "))
            for corner, library in libraries.items():
                arcs = [timing for timing in liberty.cell(library, names[cell]).get("pin", pin).all("timing")
                        if timing.attrs["related_pin"] == related
                        and (views.condition(timing.attrs["when"], "") if "when" in timing.attrs else None) == condition]
                assert len(arcs) == 1, f"{cell} {line}: {len(arcs)} arcs at {corner}"
                for value, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
                    table = liberty.table(arcs[0].find(kind))
                    entries = [entry for row in table.values for entry in row]
                    assert min(entries) <= value <= max(entries), f"{cell} {line} {kind} at {corner}"
                    checked += 1
    assert checked == 2 * 2 * (5 + 6)


def test_kit_three_state_cell_lacks_tables(tmp_path):
    # sg13g2_einvn_2 has three_state_enable_rise and three_state_disable_rise only, so Z falling to or from
    # high impedance has no table to choose from
    with pytest.raises(ViewError, match=r"\(TE_B => Z\) has no three_state_enable cell_fall, three_state_disable cell_fall"):
        written(tmp_path, ["lm_einvn_1"], kit_corners(), liberty_cells={"lm_einvn_1": "sg13g2_einvn_2"})


def test_iverilog_is_present():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on the PATH"
