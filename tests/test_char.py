"""Characteriser tests"""

import math
import shutil
from pathlib import Path

import pytest

from leakmux import ROOT, spice
from leakmux.char import decks, measure
from leakmux.char.decks import Edge, pwl
from leakmux.char.describe import DescriptionError, describe
from leakmux.char.logic import Expression, ExpressionError
from leakmux.char.measure import CharacteriseError, Grid, Settings, bisect, bracket, slowest

CASES = Path(__file__).parent / "cases" / "char"
RUNS = ROOT / "build" / "test_char"


# function expressions

def truth(text, names):
    """The expression's value for every assignment, first name slowest"""
    expression = Expression(text)
    rows = []
    for number in range(2 ** len(names)):
        levels = {name: (number >> (len(names) - 1 - k)) & 1 for k, name in enumerate(names)}
        rows.append(int(expression(levels)))
    return rows


def reference(rule, names):
    rows = []
    for number in range(2 ** len(names)):
        levels = [(number >> (len(names) - 1 - k)) & 1 for k in range(len(names))]
        rows.append(int(bool(rule(*levels))))
    return rows


@pytest.mark.parametrize("text, rule", [
    ("!A&B", lambda a, b, c: (not a) and b),                # ! over &
    ("!A|B", lambda a, b, c: (not a) or b),
    ("!A^B", lambda a, b, c: (not a) != b),
    ("A|B&C", lambda a, b, c: a or (b and c)),              # & over |
    ("A&B|C", lambda a, b, c: (a and b) or c),
    ("A^B|C", lambda a, b, c: (a != b) or c),               # ^ over |
    ("A|B^C", lambda a, b, c: a or (b != c)),
    ("A*B+C", lambda a, b, c: (a and b) or c),
    ("(A|B)&C", lambda a, b, c: (a or b) and c),
    ("!(A&B)|C", lambda a, b, c: not (a and b) or c),
])
def test_expression_precedence(text, rule):
    assert truth(text, ["A", "B", "C"]) == reference(rule, ["A", "B", "C"]), text


@pytest.mark.parametrize("text, rule", [
    ("A^B&C", lambda a, b, c: (a != b) and c),
    ("A&B^C", lambda a, b, c: a and (b != c)),
])
def test_expression_xor_binds_tighter_than_and(text, rule):
    # the order that OpenSTA (report_lib_cell) and Yosys (read_liberty) give these functions
    assert truth(text, ["A", "B", "C"]) == reference(rule, ["A", "B", "C"]), text


def test_expression_postfix_not_implicit_and_and_constants():
    names = ["A", "B", "C"]
    cases = {
        "A'": lambda a, b, c: not a,
        "A''": lambda a, b, c: a,
        "(A|B)'": lambda a, b, c: not (a or b),
        "A'B": lambda a, b, c: (not a) and b,
        "A B": lambda a, b, c: a and b,
        "A !B": lambda a, b, c: a and not b,
        "A (B|C)": lambda a, b, c: a and (b or c),
        "A B|C": lambda a, b, c: (a and b) or c,
        "1": lambda a, b, c: True,
        "0": lambda a, b, c: False,
        "!0": lambda a, b, c: True,
        "A&1": lambda a, b, c: a,
        "A|1": lambda a, b, c: True,
        "A&0|B": lambda a, b, c: b,
    }
    for text, rule in cases.items():
        assert truth(text, names) == reference(rule, names), text
    assert Expression("(!S&A0)|(S&A1)").names == ["A0", "A1", "S"]
    assert Expression("1").names == []


@pytest.mark.parametrize("text", ["", "   ", "A &", "&A", "(A|B", "A|B)", "A $ B", "A||B", "()", "!"])
def test_expression_garbled_text_fails(text):
    with pytest.raises(ExpressionError) as refused:
        Expression(text)
    print(f"{text!r}: {refused.value}")
    assert repr(text) in str(refused.value)


def test_expression_unknown_name_fails_at_evaluation():
    expression = Expression("A&B")
    assert expression({"A": 1, "B": 1})
    # A low decides the value, and the missing B must still be refused
    for levels in ({"A": 0}, {"A": 1}, {"A": 1, "C": 1}):
        with pytest.raises(ExpressionError, match="no level for B"):
            expression(levels)


# cells and arcs

PORTS = {
    "lm_mux2_1": "A0 A1 S X VDD VSS",
    "lm_xor2_1": "A B X VDD VSS",
    "lm_einvn_1": "A TE_B Z VDD VSS",
    "lm_saff_1": "CLK D Q QN VDD VSS",
}

ARCS = {
    "lm_mux2_1": [
        ("A0", "X", "combinational", "positive_unate", None),
        ("A1", "X", "combinational", "positive_unate", None),
        ("S", "X", "combinational", "positive_unate", "!A0&A1"),
        ("S", "X", "combinational", "negative_unate", "A0&!A1"),
    ],
    "lm_xor2_1": [
        ("A", "X", "combinational", "positive_unate", "!B"),
        ("A", "X", "combinational", "negative_unate", "B"),
        ("B", "X", "combinational", "positive_unate", "!A"),
        ("B", "X", "combinational", "negative_unate", "A"),
    ],
    "lm_einvn_1": [
        ("A", "Z", "combinational", "negative_unate", None),
        ("TE_B", "Z", "three_state_enable", "negative_unate", None),
        ("TE_B", "Z", "three_state_disable", "positive_unate", None),
    ],
    "lm_saff_1": [
        ("CLK", "Q", "rising_edge", "non_unate", None),
        ("CLK", "QN", "rising_edge", "non_unate", None),
    ],
}


@pytest.mark.parametrize("name", sorted(ARCS))
def test_arcs_of_the_cells(name):
    cell = describe(name, PORTS[name].split())
    arcs = sorted((arc.pin, arc.output, arc.kind, arc.sense, arc.when) for arc in cell.arcs)
    for arc in arcs:
        print(f"{name}: {arc}")
    assert arcs == sorted(ARCS[name])
    assert cell.ports == PORTS[name].split()
    assert cell.area > 0


def test_side_states_of_the_arcs():
    mux = {(arc.pin, arc.when): arc.states for arc in describe("lm_mux2_1", PORTS["lm_mux2_1"].split()).arcs}
    assert mux[("A0", None)] == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert mux[("S", "!A0&A1")] == [{"A0": 0, "A1": 1}]
    assert mux[("S", "A0&!A1")] == [{"A0": 1, "A1": 0}]

    # the data arc runs only while the output is driven; enable and disable in either state of A
    einvn = {(arc.pin, arc.kind): arc.states for arc in describe("lm_einvn_1", PORTS["lm_einvn_1"].split()).arcs}
    assert einvn[("A", "combinational")] == [{"TE_B": 0}]
    assert einvn[("TE_B", "three_state_enable")] == [{"A": 0}, {"A": 1}]


def made_up(tmp_path, variant):
    """A folder holding case_inv.cdl and one Liberty entry as case_inv.py"""
    shutil.copy(CASES / "case_inv.cdl", tmp_path / "case_inv.cdl")
    if variant:
        shutil.copy(CASES / "liberty" / f"{variant}.py", tmp_path / "case_inv.py")
    return tmp_path


def describe_case(tmp_path, variant, ports="A Y VDD VSS"):
    return describe("case_inv", ports.split(), made_up(tmp_path, variant), CASES)


def test_made_up_cell_reads(tmp_path):
    cell = describe_case(tmp_path, "good")
    assert [(arc.pin, arc.output, arc.kind, arc.sense, arc.when) for arc in cell.arcs] == \
        [("A", "Y", "combinational", "negative_unate", None)]
    assert cell.area == pytest.approx(1.92 * 3.78)


@pytest.mark.parametrize("variant, message", [
    (None, r"cell file missing: .*case_inv\.py"),
    ("no_liberty", r"case_inv\.py defines no LIBERTY dictionary with functions"),
    ("not_a_dictionary", r"case_inv\.py defines no LIBERTY dictionary with functions"),
    ("functions_as_text", r"case_inv: functions for"),
    ("garbled_function", r"case_inv: .*'!A &'"),
    ("unknown_key", r"case_inv\.py: unknown LIBERTY key three_states"),
    ("non_input", r"case_inv: the function of Y names B, not an input"),
    ("wrong_output", r"case_inv: functions for Z, outputs Y"),
    ("flop_clock", r"case_inv: clocked_on CLK and next_state A must be inputs"),
])
def test_bad_liberty_entry_fails(tmp_path, variant, message):
    with pytest.raises(DescriptionError, match=message) as refused:
        describe_case(tmp_path, variant)
    print(f"{variant}: {refused.value}")


def test_garbled_python_names_the_file(tmp_path):
    with pytest.raises((DescriptionError, SyntaxError)) as refused:
        describe_case(tmp_path, "garbled_python")
    print(f"garbled_python: {refused.value!r}")
    assert "case_inv.py" in str(refused.value) or "case_inv.py" in str(getattr(refused.value, "filename", ""))


def test_three_state_for_a_non_output_fails(tmp_path):
    with pytest.raises(DescriptionError, match=r"\bQ\b"):
        describe_case(tmp_path, "three_state_non_output")


@pytest.mark.parametrize("ports", ["A Z VDD VSS", "A Y VDD", "A Y VDD VSS B"])
def test_ports_that_differ_from_the_schematic_fail(tmp_path, ports):
    with pytest.raises(DescriptionError, match=r"case_inv: extracted ports .* differ from the schematic's A Y VDD VSS"):
        describe_case(tmp_path, "good", ports)


# worst side state

def grid(rise, fall, slew, energy):
    """A grid with the given delays and one slew and one energy everywhere, to tell the grids apart"""
    return Grid({"rise": rise, "fall": fall},
                {edge: [[slew] * len(row) for row in rows] for edge, rows in (("rise", rise), ("fall", fall))},
                {edge: [[energy] * len(row) for row in rows] for edge, rows in (("rise", rise), ("fall", fall))})


def test_slowest_takes_the_larger_delay_point_by_point_in_either_order():
    first = grid([[0.10, 0.50], [0.30, 0.20]], [[0.40, 0.10], [0.20, 0.60]], 1.0, 10.0)
    second = grid([[0.20, 0.40], [0.35, 0.10]], [[0.30, 0.20], [0.25, 0.50]], 2.0, 20.0)
    # per point, 1 where the first grid is the slower
    winner = {"rise": [[2, 1], [2, 1]], "fall": [[1, 2], [2, 1]]}
    for grids in ([first, second], [second, first]):
        result = slowest(grids)
        for edge in ("rise", "fall"):
            for i in range(2):
                for j in range(2):
                    chosen = first if winner[edge][i][j] == 1 else second
                    assert result.delay[edge][i][j] == chosen.delay[edge][i][j], (edge, i, j)
                    assert result.slew[edge][i][j] == chosen.slew[edge][i][j], (edge, i, j)
                    assert result.energy[edge][i][j] == chosen.energy[edge][i][j], (edge, i, j)
        print(f"slowest rise {result.delay['rise']}, fall {result.delay['fall']}")


def test_slowest_of_three_and_of_one():
    grids = [grid([[0.1]], [[0.3]], 1.0, 10.0), grid([[0.5]], [[0.2]], 2.0, 20.0), grid([[0.3]], [[0.1]], 3.0, 30.0)]
    for order in (grids, grids[::-1], grids[1:] + grids[:1]):
        result = slowest(order)
        assert (result.delay["rise"], result.slew["rise"], result.energy["rise"]) == ([[0.5]], [[2.0]], [[20.0]])
        assert (result.delay["fall"], result.slew["fall"], result.energy["fall"]) == ([[0.3]], [[1.0]], [[10.0]])
    assert slowest(grids[:1]).delay == grids[0].delay


def test_slowest_refuses_no_grids_and_unlike_edges():
    with pytest.raises(CharacteriseError, match="no grid"):
        slowest([])
    rise_only = Grid({"rise": [[0.1]]}, {"rise": [[0.1]]}, {"rise": [[0.1]]})
    with pytest.raises(CharacteriseError, match="different edges"):
        slowest([grid([[0.1]], [[0.1]], 1.0, 1.0), rise_only])


# searches

def counted(rule):
    calls = []

    def passes(value):
        calls.append(value)
        return rule(value)
    return passes, calls


@pytest.mark.parametrize("limit", [0.3, -0.137, 0.0])
def test_bisect_ends_just_past_the_limit_on_the_passing_side(limit):
    # larger values pass
    passes, calls = counted(lambda x: x >= limit)
    found = bisect(passes, 1.0, -1.0, 8)
    step = 2.0 / 2 ** 8
    assert len(calls) == 8
    assert passes(found) and not passes(found - step)
    assert limit <= found < limit + step

    # smaller values pass
    passes, calls = counted(lambda x: x <= limit)
    found = bisect(passes, -1.0, 1.0, 8)
    assert passes(found) and not passes(found + step)
    assert limit - step < found <= limit


@pytest.mark.parametrize("direction, limit", [(+1, 0.37), (+1, -0.52), (-1, 0.37), (-1, -0.52)])
def test_bracket_then_bisect_finds_the_limit(direction, limit):
    def rule(x):
        return x >= limit if direction > 0 else x <= limit
    passes, calls = counted(rule)
    good, bad = bracket(passes, 0.0, 0.1, direction, "case")
    print(f"direction {direction:+d}, limit {limit}: bracket ({good:.3g}, {bad:.3g}) after {len(calls)} runs")
    assert rule(good) and not rule(bad)
    assert (good - bad) * direction > 0
    found = bisect(passes, good, bad)
    assert rule(found)
    assert abs(found - limit) <= abs(good - bad) / 2 ** measure.BISECTION_STEPS


def test_bracket_reach_is_just_past_its_widest_step():
    # from a centre of 0 and a span of 0.1 the passing end is tried at 0.1, 0.2, 0.4, 0.8, 1.6 and 3.2 ns
    good, bad = bracket(lambda x: x >= 3.2, 0.0, 0.1, +1, "case")
    assert good == pytest.approx(3.2) and bad < 3.2
    with pytest.raises(CharacteriseError, match="case: no passing and failing pair found around 0 ns"):
        bracket(lambda x: x >= 3.21, 0.0, 0.1, +1, "case")


def test_bracket_without_a_passing_or_a_failing_value_fails():
    for rule in (lambda x: False, lambda x: True):
        with pytest.raises(CharacteriseError, match="lm_saff_1/tt/setup_rise/00: no passing and failing pair"):
            bracket(rule, 0.25, 0.1, +1, "lm_saff_1/tt/setup_rise/00")


# capture judging

CAPTURE_VDD = 1.08


@pytest.mark.parametrize("expect", [1, 0])
def test_captured_level_limits(expect):
    scenario = measure.Scenario(preset=1 - expect, before=expect, expect=expect)
    inside = CAPTURE_VDD * (0.905 if expect else 0.095)
    outside = CAPTURE_VDD * (0.895 if expect else 0.105)
    assert measure.captured(measure.Capture(inside, 0.3, 0.3), scenario, CAPTURE_VDD)
    assert not measure.captured(measure.Capture(outside, 0.3, 0.3), scenario, CAPTURE_VDD)


def test_captured_pushout_of_the_true_output():
    scenario = measure.Scenario(preset=0, before=1, expect=1)
    reference = measure.Capture(CAPTURE_VDD, 0.300, 0.320)

    def judge(delay, other):
        return measure.captured(measure.Capture(CAPTURE_VDD, delay, other), scenario, CAPTURE_VDD, reference)
    # 10 % of 0.300 ns is 0.030 ns; the inverted output is not judged
    assert judge(0.329, 0.9)
    assert not judge(0.331, 0.320)
    assert not judge(None, 0.320)
    assert not judge(-0.01, 0.320)


def test_captured_pulse_judges_both_outputs_at_the_pulse_pushout():
    scenario = measure.Scenario(preset=0, before=1, expect=1, high=0.2)
    reference = measure.Capture(CAPTURE_VDD, 0.300, 0.320)

    def judge(delay, other):
        return measure.captured(measure.Capture(CAPTURE_VDD, delay, other), scenario, CAPTURE_VDD, reference,
                                measure.PULSE_PUSHOUT, both=True)
    # 4 % of 0.300 ns is 0.012 ns and of 0.320 ns 0.0128 ns; each output just inside and just past
    assert judge(0.3115, 0.3325)
    assert not judge(0.3125, 0.3325)
    assert not judge(0.3115, 0.3330)
    assert not judge(0.3330, 0.3115)
    assert not judge(0.3115, None)


# input waveforms

def test_pwl_plain_pulse():
    # 20-80 slews of 0.06 and 0.12 ns are full ramps of 0.1 and 0.2 ns about each 50 % time
    text = pwl(0, [Edge(1.0, True, 0.06), Edge(2.0, False, 0.12)], 1.2)
    assert text == "PWL(0n 0 0.95n 0 1.05n 1.2 1.9n 1.2 2.1n 0)"
    assert pwl(1, [Edge(1.0, False, 0.06)], 1.08) == "PWL(0n 1.08 0.95n 1.08 1.05n 0)"


def test_pwl_overlapping_pair_is_cut_at_the_crossing():
    # up from 0.5 to 1.5 ns and down from 0.9 to 1.9 ns: the lines meet at 1.2 ns and 0.84 V
    assert pwl(0, [Edge(1.0, True, 0.6), Edge(1.4, False, 0.6)], 1.2) == "PWL(0n 0 0.5n 0 1.2n 0.84 1.9n 0)"

    # unequal ramps: up at 2.4 V/ns from 0.75 ns, down at 1.2 V/ns from 0.7 ns; they meet where
    # 2.4 (t - 0.75) = 1.2 - 1.2 (t - 0.7), at 1.06667 ns and 0.76 V; a later edge follows as usual
    text = pwl(0, [Edge(1.0, True, 0.3), Edge(1.2, False, 0.6), Edge(3.0, True, 0.06)], 1.2)
    assert text == "PWL(0n 0 0.75n 0 1.06667n 0.76 1.7n 0 2.95n 0 3.05n 1.2)"


def test_pwl_pulse_too_short_to_show_is_dropped():
    # the falling edge ends at 0.55 ns, before the rise starts at 0.95 ns: the level never leaves 0
    assert pwl(0, [Edge(1.0, True, 0.06), Edge(0.5, False, 0.06)], 1.2) == "PWL(0n 0)"
    text = pwl(0, [Edge(1.0, True, 0.06), Edge(0.5, False, 0.06), Edge(2.0, True, 0.06)], 1.2)
    assert text == "PWL(0n 0 1.95n 0 2.05n 1.2)"


def test_pwl_edge_that_keeps_the_level_fails():
    with pytest.raises(ValueError, match="edge at 1.0 ns does not change the level"):
        pwl(1, [Edge(1.0, True, 0.1)], 1.2)
    with pytest.raises(ValueError, match="edge at 2.0 ns does not change the level"):
        pwl(0, [Edge(1.0, True, 0.1), Edge(2.0, True, 0.1)], 1.2)


def test_pwl_edge_into_the_one_before_fails():
    # three ramps that overlap cannot be cut to one triangle
    with pytest.raises(ValueError, match="overlaps the one before"):
        pwl(0, [Edge(1.0, True, 0.6), Edge(1.4, False, 0.6), Edge(1.6, True, 0.6)], 1.2)


def test_pwl_overlapping_pair_into_the_one_before_fails():
    # the first pair ends at 1.9 ns; the second starts at 1.75 ns
    edges = [Edge(1.0, True, 0.6), Edge(1.4, False, 0.6), Edge(1.8, True, 0.06), Edge(1.82, False, 0.06)]
    with pytest.raises(ValueError, match="overlaps the one before"):
        print(pwl(0, edges, 1.2))


# the characteriser's window

WINDOW_SLEWS = [0.0186, 2.5074]
WINDOW_LOADS = [0.001, 0.3]


def test_window_is_the_ramp_and_the_settling_at_the_load():
    # a 20-80 slew of 0.06 ns is a 0.1 ns ramp; then 1 ns and 16 ns/pF
    assert decks.ramp(0.06) == pytest.approx(0.1)
    assert decks.window(0.06, 0.1) == pytest.approx(0.1 + 1.0 + 1.6)
    assert decks.window(0.06, 0.1, 0.5, 4.0) == pytest.approx(0.1 + 0.5 + 0.4)
    assert measure.edge_window(Settings(slews=list(WINDOW_SLEWS), loads=list(WINDOW_LOADS))) == \
        pytest.approx(2.5074 / 0.6 + 1.0 + 16.0 * 0.3)


@pytest.fixture(scope="module")
def einvn_arc():
    subckt_text, ports = spice.extracted("lm_einvn_1")
    cell = describe("lm_einvn_1", ports)
    arc = next(arc for arc in cell.arcs if arc.pin == "A")
    return cell, subckt_text, arc


def table(einvn_arc, name, settle_ns=measure.SETTLE_NS, settle_per_pf=measure.SETTLE_NS_PER_PF):
    """A to Z of lm_einvn_1 at tt over the two extreme slews and loads"""
    cell, subckt_text, arc = einvn_arc
    settings = Settings(slews=list(WINDOW_SLEWS), loads=list(WINDOW_LOADS), settle_ns=settle_ns,
                        settle_per_pf=settle_per_pf)
    runner = spice.Runner(RUNS / name)
    try:
        return measure.logic_table(runner, "tt", cell, subckt_text, arc, arc.states[0], settings)
    finally:
        print(f"{name}: settle {settle_ns} ns + {settle_per_pf} ns/pF, ngspice {runner.cpu:.2f} CPU-s")


@pytest.fixture(scope="module")
def default_table(einvn_arc):
    return table(einvn_arc, "window_default")


def test_default_window_measures_every_point(default_table):
    for edge in ("rise", "fall"):
        for i, slew in enumerate(WINDOW_SLEWS):
            delays, slews, energies = (default_table.delay[edge][i], default_table.slew[edge][i],
                                       default_table.energy[edge][i])
            print(f"{edge} at {slew} ns: delay {delays} ns, slew {slews} ns, energy {energies} pJ")
            assert all(math.isfinite(value) and value > 0 for value in delays + slews)
            # 0.3 pF is far slower than 1 fF
            assert delays[1] > 3 * delays[0] and slews[1] > 3 * slews[0]
            assert all(0 < value < 0.1 for value in energies)


def test_window_too_short_for_the_largest_load_fails(einvn_arc):
    # no settling per pF: at 0.3 pF and the smallest slew Z never gets from 20 % to 80 % in the window
    with pytest.raises((spice.SpiceError, CharacteriseError),
                       match=r"lm_einvn_1/tt/A_Z_combinational/TE_B0: measure failed: missing s1_1") as refused:
        table(einvn_arc, "window_no_settle", settle_per_pf=0.0)
    print(f"refused: {refused.value}")


def test_window_ending_before_the_output_settles_fails(einvn_arc, default_table):
    # 4 ns/pF: at 0.3 pF Z is still 6 % short of VDD when its rise window ends, but crosses 80 %
    try:
        short = table(einvn_arc, "window_short", settle_per_pf=4.0)
    except (spice.SpiceError, CharacteriseError) as error:
        print(f"refused: {error}")
        assert "lm_einvn_1" in str(error)
        return
    pytest.fail(f"a window that ends before Z settles passed: rise energy at {WINDOW_SLEWS[0]} ns, "
                f"{WINDOW_LOADS[1]} pF {short.energy['rise'][0][1]:.4g} pJ against "
                f"{default_table.energy['rise'][0][1]:.4g} pJ with the default window")


def test_energy_holds_when_the_window_grows(einvn_arc, default_table):
    longer = table(einvn_arc, "window_long", settle_per_pf=2 * measure.SETTLE_NS_PER_PF)
    for edge in ("rise", "fall"):
        for i in range(len(WINDOW_SLEWS)):
            for j in range(len(WINDOW_LOADS)):
                before, after = default_table.energy[edge][i][j], longer.energy[edge][i][j]
                print(f"{edge} energy at {WINDOW_SLEWS[i]} ns, {WINDOW_LOADS[j]} pF: {before:.5f} pJ, "
                      f"{after:.5f} pJ in a longer window")
                assert after == pytest.approx(before, rel=0.03, abs=1e-4), (edge, i, j)


# largest time step

def test_largest_step_takes_the_least_of_its_three_terms():
    # a slow ramp into the least load: the output edge, (0.018 + 0.003) ns / 20
    assert decks.largest_step(2.5074, 0.001, decks.window(2.5074, 0.001)) == pytest.approx(0.00105)
    # a fast ramp into the largest load: the input ramp, 0.031 ns / 20
    assert decks.largest_step(0.0186, 0.3, decks.window(0.0186, 0.3)) == pytest.approx(0.00155)
    # a mid ramp into the largest load: the window, 7.1 ns / 800
    assert decks.largest_step(1.263, 0.3, decks.window(1.263, 0.3)) == pytest.approx(
        decks.window(1.263, 0.3) / decks.STEPS)


def test_table_agrees_with_a_finer_step(tmp_path, monkeypatch):
    """lm_mux2_1's S to X table with A0 = 1 and A1 = 0 at tt, every point, against the same table with
    every largest step a quarter as long: within 0.5 ps, a quarter of the 2 ps that the arcs allow"""
    path = spice.EXTRACTED / "lm_mux2_1.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make liberty", pytrace=False)
    text, ports = spice.subckt(path, "lm_mux2_1")
    cell = describe("lm_mux2_1", ports)
    arc = next(arc for arc in cell.arcs if arc.pin == "S" and arc.when == "A0&!A1")
    runner = spice.Runner(tmp_path)
    coarse = measure.logic_table(runner, "tt", cell, text, arc, arc.states[0], Settings())
    step = measure.largest_step
    monkeypatch.setattr(measure, "largest_step", lambda slew, load, span: step(slew, load, span) / 4)
    fine = measure.logic_table(runner, "tt", cell, text, arc, arc.states[0], Settings())
    worst = 0.0
    for kind in ("delay", "slew"):
        for edge, rows in getattr(coarse, kind).items():
            for row, fine_row in zip(rows, getattr(fine, kind)[edge]):
                for value, fine_value in zip(row, fine_row):
                    worst = max(worst, abs(value - fine_value) * 1000)
    print(f"largest difference {worst:.3f} ps over {len(rows) * len(row) * 4} figures")
    assert worst <= 0.5
