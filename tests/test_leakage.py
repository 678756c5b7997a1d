"""Leakage bench tests"""

import math
from pathlib import Path

import pytest

from leakmux import leakage, liberty, spice

CASES = Path(__file__).parent / "cases" / "leakage"
VDD = 1.2


def point(cell, label, hold, picoamps, outputs=None, stored=None):
    """A bench point of a state written as its input levels in pin order, as in "0 1" """
    pins = leakage.pins_of(cell)
    levels = tuple(zip(pins.inputs, (int(level) for level in label.split())))
    return leakage.Point(cell, leakage.State(levels, stored), hold, picoamps * 1e-12, picoamps * 1e-12,
                         outputs or {})


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return spice.Runner(tmp_path_factory.mktemp("leakage"))


def cell_points(cell, corner, runner, cell_states=None):
    netlist = leakage.Netlist.read(cell)
    return leakage.measure_cell(netlist, leakage.corner_setting(corner), runner, cell_states)


# worst-state pick

def test_worst_picks_the_larger_state_in_either_order():
    low = point("lm_mux2_1", "0 0 0", "driven", 98.7)
    high = point("lm_mux2_1", "1 0 1", "driven", 123.4)
    for points in ([low, high], [high, low]):
        picked = leakage.worst(points)
        print(f"worst of {[p.state.label() for p in points]}: {picked.state.label()}")
        assert picked is high
        assert leakage.mean(points) == pytest.approx((98.7 + 123.4) / 2 * 1e-12)


def test_a_disabled_state_counts_its_largest_hold():
    enabled = point("sg13g2_einvn_2", "1 0", "driven", 953.3)
    floating = point("sg13g2_einvn_2", "0 1", "floating", 316.6)
    held_low = point("sg13g2_einvn_2", "0 1", "low", 1401.8)
    held_high = point("sg13g2_einvn_2", "0 1", "high", 317.0)
    for points in ([enabled, floating, held_low, held_high], [held_high, held_low, floating, enabled]):
        assert leakage.worst(points) is held_low
        assert leakage.state_figures(points)[floating.state] is held_low
        assert leakage.mean(points) == pytest.approx((953.3 + 1401.8) / 2 * 1e-12)

    # floating alone would name the enabled state
    assert leakage.worst([enabled, floating]) is enabled

    # a held case below the enabled state leaves the enabled state the worst
    lower = point("sg13g2_einvn_2", "0 1", "low", 702.3)
    for points in ([enabled, floating, lower], [lower, floating, enabled]):
        assert leakage.worst(points) is enabled


def test_worst_refuses_no_points_and_non_finite_figures():
    with pytest.raises(leakage.LeakageError, match="no leakage points"):
        leakage.worst([])
    for bad in (math.nan, -5.0, math.inf):
        with pytest.raises(leakage.LeakageError, match="not a finite positive figure"):
            leakage.worst([point("lm_xor2_1", "0 0", "driven", 100.0), point("lm_xor2_1", "1 1", "driven", bad)])


def test_einvn_2_worst_state_is_held_low_at_ss_and_enabled_at_tt(runner):
    at_ss = leakage.worst(cell_points("sg13g2_einvn_2", "ss", runner))
    print(f"ss: worst A TE_B = {at_ss.state.label()} ({at_ss.hold}) {at_ss.leakage * 1e12:.1f} pA")
    assert at_ss.state.inputs == (("A", 0), ("TE_B", 1)) and at_ss.hold == "low"
    assert at_ss.leakage == pytest.approx(1.40e-9, rel=0.03)

    at_tt = leakage.worst(cell_points("sg13g2_einvn_2", "tt", runner))
    print(f"tt: worst A TE_B = {at_tt.state.label()} ({at_tt.hold}) {at_tt.leakage * 1e12:.1f} pA")
    assert at_tt.state.inputs == (("A", 1), ("TE_B", 0)) and at_tt.hold == "driven"


# levels and flip-flop states

@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_rail_level_limits(vdd):
    assert leakage.rail_level(0.0999 * vdd, vdd, "case") == 0
    assert leakage.rail_level(-0.0999 * vdd, vdd, "case") == 0
    assert leakage.rail_level(0.9001 * vdd, vdd, "case") == 1
    for volts in (0.1001 * vdd, 0.5 * vdd, 0.8999 * vdd, 1.1001 * vdd):
        with pytest.raises(leakage.LeakageError, match="case: .* not within 10 % of a rail"):
            leakage.rail_level(volts, vdd, "case")


def test_check_flop_wants_the_stored_value():
    good = point("lm_saff_1", "0 1", "driven", 225.3, {"Q": 1.2, "QN": 0.0}, stored=1)
    leakage.check_flop(good, VDD)
    swapped = point("lm_saff_1", "0 1", "driven", 225.3, {"Q": 0.0, "QN": 1.2}, stored=1)
    with pytest.raises(leakage.LeakageError, match="Q settled at 0 V, not at the level 1"):
        leakage.check_flop(swapped, VDD)
    both_low = point("lm_saff_1", "1 1", "driven", 225.3, {"Q": 0.02, "QN": 0.03}, stored=0)
    with pytest.raises(leakage.LeakageError, match="QN settled at 0.03 V, not at the level 1"):
        leakage.check_flop(both_low, VDD)
    middle = point("lm_saff_1", "1 1", "driven", 225.3, {"Q": 0.6, "QN": 0.6}, stored=0)
    with pytest.raises(leakage.LeakageError, match="not within 10 % of a rail"):
        leakage.check_flop(middle, VDD)


def test_unforced_operating_point_of_saff_is_refused(runner):
    netlist = leakage.Netlist.read("lm_saff_1")
    conditions = leakage.corner_setting("ss")
    cell_states = leakage.states("lm_saff_1")
    with pytest.raises(leakage.LeakageError, match="not at the level|not within 10 %") as refused:
        leakage.held_points(netlist, conditions, runner, cell_states, None, "saff_unforced")
    print(f"refused: {refused.value}")

    # the same run read without the state check: clocked states lose their stored value and draw microamperes
    cases = [leakage.Case(state, "driven") for state in cell_states]
    text = (Path(runner.folder) / "saff_unforced" / "ngspice.out").read_text()
    points = leakage.read_points(netlist, conditions, cases, text)
    drawn = max(point.leakage for point in points)
    print(f"unforced: largest state {drawn * 1e6:.1f} uA")
    assert drawn > 1e-6


def long_transient_deck(netlist, conditions, state, stop, window):
    """One flip-flop state clocked in as the bench does, then held for a long transient; the power of
    every source averaged over the last window"""
    flop = leakage.pins_of(netlist.cell).flop
    vdd = conditions.vdd
    rise, fall, move, edge = leakage.CLOCK_RISE, leakage.CLOCK_FALL, leakage.DATA_MOVE, leakage.EDGE
    clock = f"pwl(0 0 {rise}n 0 {rise + edge}n {vdd}" + ("" if state.level(flop.clock) else
                                                          f" {fall}n {vdd} {fall + edge}n 0") + ")"
    data = (f"pwl(0 {state.stored * vdd} {move}n {state.stored * vdd} {move + edge}n "
            f"{state.level(flop.data) * vdd})")
    levels = {pin: level * vdd for pin, level in state.inputs}
    levels.update({flop.clock: clock, flop.data: data})
    lines = [f"* {netlist.cell} state held for {stop} ns", conditions.header,
             # gear, because trapezoidal steps ring by hundreds of nanoamperes on microsecond steps
             leakage.OPTIONS + " method=gear", netlist.text, *leakage.instance(netlist, 0, levels, vdd),
             f".tran 1n {stop}n 0 2n"]
    for pin in ("VDD", flop.clock, flop.data):
        lines.append(f".measure tran i_{pin.lower()} avg i({leakage.source(0, pin)}) "
                     f"from={stop - window}n to={stop}n")
    lines.append(f".measure tran q find v({leakage.node(0, flop.q)}) at={stop}n")
    return "\n".join(lines + [".end", ""])


def test_saff_state_against_a_3_us_transient(runner):
    netlist = leakage.Netlist.read("lm_saff_1")
    conditions = leakage.corner_setting("ss")
    state = next(state for state in leakage.states("lm_saff_1") if state.label() == "0 1 0")
    bench, = leakage.measure_cell(netlist, conditions, runner, [state])

    text = runner.run("saff_3us", long_transient_deck(netlist, conditions, state, 3000, 500))
    values = spice.read_values(text, ["i_vdd", "i_clk", "i_d", "q"], "lm_saff_1 3 us transient")
    assert leakage.rail_level(values["q"], conditions.vdd, "q") == state.stored
    vdd = conditions.vdd
    power = -vdd * (values["i_vdd"] + state.level("CLK") * values["i_clk"] + state.level("D") * values["i_d"])
    print(f"CLK D Q = {state.label()}: operating point {bench.leakage * 1e12:.1f} pA, "
          f"3 us transient {power / vdd * 1e12:.1f} pA")
    assert bench.leakage == pytest.approx(power / vdd, rel=0.05)


# a figure against a second calculation

XOR2_LEVELS = {"a_bar": lambda a, b: 1 - a, "mid": lambda a, b: 1 - (a ^ b), "X": lambda a, b: a ^ b}


def device_sum_deck(netlist, conditions, vectors):
    """Every device of the netlist on its own, each terminal held by a source at the net's logic level"""
    assert set(netlist.nets) == {"a_bar", "mid"}, f"lm_xor2_1 nets changed: {netlist.nets}"
    devices = [line for line in netlist.text.splitlines() if line[:1] in "Xx"]
    lines = [f"* {netlist.cell} devices one by one", conditions.header, leakage.OPTIONS]
    names = []
    for index, (a, b) in enumerate(vectors):
        levels = {"A": a, "B": b, "VDD": 1, "VSS": 0, **{net: rule(a, b) for net, rule in XOR2_LEVELS.items()}}
        for number, line in enumerate(devices):
            fields = line.split()
            terminals = list(zip("dgsb", fields[1:5]))
            for position, terminal in terminals:
                lines.append(f"v{index}_{number}_{position} n{index}_{number}_{position} 0 "
                             f"{levels[terminal] * conditions.vdd}")
            lines.append(" ".join([f"x{index}_{number}"] + [f"n{index}_{number}_{position}" for position in "dgsb"]
                                  + fields[5:]))
            power = " + ".join(f"{levels[terminal] * conditions.vdd}*i(v{index}_{number}_{position})"
                               for position, terminal in terminals)
            names.append((index, f"p{index}_{number}", power))
    lines += [".control", "op"]
    lines += [f"let {name} = -({power})" for _, name, power in names]
    lines += [f"print {name}" for _, name, _ in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def test_xor2_states_against_the_sum_of_their_devices(runner):
    netlist = leakage.Netlist.read("lm_xor2_1")
    conditions = leakage.corner_setting("tt")
    points = leakage.measure_cell(netlist, conditions, runner)
    vectors = [(point.state.level("A"), point.state.level("B")) for point in points]
    deck, names = device_sum_deck(netlist, conditions, vectors)
    values = spice.read_values(runner.run("xor2_devices", deck), [name for _, name, _ in names], "device sum")
    for index, point in enumerate(points):
        summed = sum(values[name] for number, name, _ in names if number == index) / conditions.vdd
        print(f"A B = {point.state.label()}: bench {point.leakage * 1e12:.2f} pA "
              f"(pins {point.pins * 1e12:.2f}), devices {summed * 1e12:.2f} pA")
        assert point.leakage == pytest.approx(summed, rel=0.03)


# drive and ratio

def test_units():
    assert leakage.unit("1ns", "s", "case") == 1e-9
    assert leakage.unit(["1", "pf"], "f", "case") == 1e-12
    assert leakage.unit(["1", "ff"], "f", "case") == 1e-15
    assert leakage.unit("10pW", "W", "case") == pytest.approx(1e-11)
    assert leakage.unit("1mW", "W", "case") == 1e-3
    for garbled in ("1 furlong", "", "ns"):
        with pytest.raises(leakage.LeakageError, match="case: cannot read the unit"):
            leakage.unit(garbled, "s", "case")


def test_drive_slope_converts_the_units():
    library = liberty.read(CASES / "drive_units.lib")
    assert leakage.drive_slope(library, "lm_mux2_1", "case") == pytest.approx(2.8e3)    # 2.8 ns/pF
    kit = liberty.read(spice.kit_liberty("tt"))
    slope = leakage.drive_slope(kit, "sg13g2_inv_1", "kit")
    print(f"sg13g2_inv_1 at tt: {slope * 1e-3:.3f} ns/pF")
    # the slope between the two largest loads, 2.76 ns/pF in the kit's tt Liberty
    assert slope == pytest.approx(2.756e3, rel=0.01)


def test_ratio_scales_the_kit_by_drive():
    cell = [point("lm_xor2_1", "1 1", "driven", 100.0)]
    kit = [point("sg13g2_xor2_1", "1 1", "driven", 200.0)]
    # the kit cell has half the drive (twice the slope), so its figure is doubled at equal drive
    result = leakage.compare("lm_xor2_1", cell, 2.8e3, {"sg13g2_xor2_1": (kit, 5.6e3)})
    assert result.ratio == pytest.approx(100.0 / (200.0 * 5.6 / 2.8))


def test_ratio_takes_the_lower_scaled_neighbour_in_either_order():
    cell = [point("lm_xnor2_1", "0 0", "driven", 100.0)]
    strong = ([point("sg13g2_xor2_1", "0 0", "driven", 200.0)], 2.8e3)      # 200 pA at equal drive
    weak = ([point("sg13g2_xnor2_1", "0 0", "driven", 150.0)], 5.6e3)       # 300 pA at equal drive
    for kits in ({"sg13g2_xor2_1": strong, "sg13g2_xnor2_1": weak},
                 {"sg13g2_xnor2_1": weak, "sg13g2_xor2_1": strong}):
        result = leakage.compare("lm_xnor2_1", cell, 2.8e3, kits)
        print(f"neighbours {list(kits)}: {result.kit}, ratio {result.ratio:.3f}")
        assert result.kit == "sg13g2_xor2_1"
        assert result.ratio == pytest.approx(0.5)


# missing and garbled input

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"netlist missing: .*lm_mux2_1.spice"):
        leakage.Netlist.read("lm_mux2_1", tmp_path)


def test_netlist_ports_must_match_the_pin_table(tmp_path):
    text = (spice.EXTRACTED / "lm_mux2_1.spice").read_text().replace(".subckt lm_mux2_1 A0 A1 S X",
                                                                     ".subckt lm_mux2_1 A0 A1 SEL X")
    (tmp_path / "lm_mux2_1.spice").write_text(text)
    with pytest.raises(leakage.LeakageError, match="lm_mux2_1: netlist ports .*SEL.* differ from the pin table"):
        leakage.Netlist.read("lm_mux2_1", tmp_path)


def test_unreadable_netlist_line_fails():
    with pytest.raises(leakage.LeakageError, match="cannot read netlist line 'Q1 c b e npn'"):
        leakage.internal_nets(".subckt case A Y\nQ1 c b e npn\n.ends\n", ["A", "Y"])


def test_unknown_cells_fail():
    with pytest.raises(leakage.LeakageError, match="no kit neighbour for lm_mux9_1"):
        leakage.neighbours(["lm_mux9_1"])
    with pytest.raises(leakage.LeakageError, match="sg13g2_mux9_1: no pin table"):
        leakage.neighbours(["lm_mux2_1"], CASES / "neighbours_unknown_kit.toml")
    with pytest.raises(leakage.LeakageError, match="kit neighbour table unreadable: .*garbled.toml"):
        leakage.neighbours(["lm_mux2_1"], CASES / "garbled.toml")
    with pytest.raises(leakage.LeakageError, match="kit neighbour table missing"):
        leakage.neighbours(["lm_mux2_1"], CASES / "absent.toml")
    assert leakage.neighbours(["lm_mux2_1", "lm_saff_1"]) == {"lm_mux2_1": ["sg13g2_mux2_1"],
                                                              "lm_saff_1": ["sg13g2_dfrbp_1"]}


def test_liberty_without_the_cell_or_missing_fails(tmp_path, monkeypatch):
    library = liberty.read(CASES / "drive_units.lib")
    with pytest.raises(leakage.LeakageError, match="case.lib: .*no cell lm_xor2_1"):
        leakage.drive_slope(library, "lm_xor2_1", "case.lib")
    monkeypatch.setattr(leakage, "BUILT_LIBERTY", tmp_path)
    with pytest.raises(leakage.LeakageError, match=r"built Liberty missing: .*leakmux_ss_1p08V_125C.lib"):
        leakage.built_liberty("ss")
    (tmp_path / "garbled.lib").write_text("library (x) { cell (y) { area : 1; }\n")
    with pytest.raises(leakage.LeakageError, match="built Liberty unreadable: .*garbled.lib"):
        leakage.read_liberty(tmp_path / "garbled.lib", "built Liberty")


def test_a_missing_measure_names_the_cell_and_state():
    netlist = leakage.Netlist.read("lm_xor2_1")
    conditions = leakage.corner_setting("tt")
    cases = [leakage.Case(state, "driven") for state in leakage.states("lm_xor2_1")]
    names = [f"i{index}_{pin}" for index in range(4) for pin in ("vdd", "vss", "a", "b")]
    names += [f"v{index}_x" for index in range(4)]
    text = "\n".join(f"{name} = 1.0e-12" for name in names)
    text = text.replace("v0_x = 1.0e-12", "v0_x = 1.2").replace("v1_x = 1.0e-12", "v1_x = 0.0")
    leakage.read_points(netlist, conditions, cases[:2], text)
    garbled = text.replace("i1_b = 1.0e-12", "i1_b = nan")
    with pytest.raises(spice.SpiceError, match=r"lm_xor2_1 at tt, state A B = 0 1 \(driven\): .*not finite i1_b"):
        leakage.read_points(netlist, conditions, cases[:2], garbled)
    with pytest.raises(spice.SpiceError, match=r"lm_xor2_1 at tt, state A B = 0 1 \(driven\): .*missing i1_a"):
        leakage.read_points(netlist, conditions, cases[:2], text.replace("i1_a = 1.0e-12", ""))


def test_signoff_netlist_must_be_the_measured_one(tmp_path):
    netlist = leakage.Netlist.read("lm_mux2_1")
    given = tmp_path / "cells.spice"
    given.write_text("* The cells of bench leakage\n" + netlist.text)
    leakage.check_signoff_netlist(given, {"lm_mux2_1": netlist})
    given.write_text(netlist.text.replace("w=0.74u", "w=0.84u", 1))
    with pytest.raises(leakage.LeakageError, match="lm_mux2_1: build/extracted/lm_mux2_1.spice differs"):
        leakage.check_signoff_netlist(given, {"lm_mux2_1": netlist})


def test_bench_exits_non_zero_on_a_failure(capsys):
    assert leakage.main(["--corner", "tt", "--cells", "lm_mux9_1"]) == 1
    assert "no kit neighbour for lm_mux9_1" in capsys.readouterr().err
    assert leakage.main(["--corner", "ff", "--cells", "lm_mux2_1"]) == 1
    assert "unknown corner 'ff'" in capsys.readouterr().err


# Liberty leakage states against the bench

def test_when_expressions():
    levels = {"A": 1, "B": 0, "C": 1}
    for text, value in [("A&!B", 1), ("A*B", 0), ("A B'", 1), ("!(A&C)", 0), ("A^C", 0), ("B|C", 1),
                        ("B+!C", 0), ("A&B|C", 1), ("A&(B|C)", 1), ("!A C", 0), ("1&A", 1)]:
        assert leakage.parse_when(text)(levels) == value, text
    for garbled in ("A&&B", "(A&B", "A&B)", "A#B", ""):
        with pytest.raises(leakage.LeakageError):
            leakage.parse_when(garbled)
    with pytest.raises(leakage.LeakageError, match="names D, which is not a pin"):
        leakage.parse_when("A&D")(levels)


EINVN_TT = [  # A TE_B, output, pA, Z volts: bench figures of lm_einvn_1 at tt
    ("0 0", "driven", 99.00, 1.2), ("0 1", "floating", 64.71, 1.19), ("0 1", "low", 148.99, 0.0),
    ("0 1", "high", 64.75, 1.2), ("1 0", "driven", 161.57, 0.0), ("1 1", "floating", 83.11, 0.66),
    ("1 1", "low", 88.54, 0.0), ("1 1", "high", 93.75, 1.2)]
SAFF_TT = {"0 0": 205.19, "0 1": 225.33, "1 0": 307.10, "1 1": 327.23}     # CLK D: pA for either stored value


def einvn_points():
    return [point("lm_einvn_1", label, hold, picoamps, {"Z": volts}) for label, hold, picoamps, volts in EINVN_TT]


def saff_points():
    return [point("lm_saff_1", label, "driven", picoamps, {"Q": stored * VDD, "QN": (1 - stored) * VDD}, stored)
            for label, picoamps in SAFF_TT.items() for stored in (0, 1)]


def case_liberty(name, *changes):
    text = (CASES / name).read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return liberty.parse(text, name)


def test_crosscheck_passes_the_hand_written_liberty():
    checks = leakage.crosscheck(case_liberty("lm_einvn_1.lib"), "lm_einvn_1", einvn_points(), VDD)
    assert len(checks) == 4
    # the disabled state is compared with Z floating, not with its worst hold
    disabled = next(check for check in checks if check.when == "!A&TE_B")
    assert disabled.own == pytest.approx(64.71e-12)
    checks = leakage.crosscheck(case_liberty("lm_saff_1.lib"), "lm_saff_1", saff_points(), VDD)
    assert sorted(check.state.label() for check in checks) == sorted(p.state.label() for p in saff_points())


@pytest.mark.parametrize("change, says", [
    (('value : 193.88;', 'value : 387.76;'), r"when 'A&!TE_B': 323.13 pA against the bench's 161.57 pA"),
    (('value : 77.652;', 'value : 38.826;'), r"when '!A&TE_B': 32.3\d pA against the bench's 64.71 pA"),
    (('when : "A&TE_B";', 'when : "!A&TE_B";'), r"state A TE_B = 0 1 has two groups"),
    (('when : "!A&!TE_B";', 'when : "!A&TE_B";'), r"no leakage_power group for state A TE_B = 0 0"),
    (('value : 77.652;', 'value : 178.79;'), r"when '!A&TE_B': 148.99 pA against the bench's 64.71 pA"),
    (('when : "!A&TE_B";', 'when : "!A&TE_B&Z";'), r"depends on the floating output Z"),
    (('when : "A&TE_B";', 'when : "A";'), r"when 'A' matches 2 states"),
    (('when : "A&TE_B";', 'when : "A&EN";'), r"names EN, which is not a pin"),
    (('cell_leakage_power : 122.52;', 'cell_leakage_power : 61.26;'),
     r"cell_leakage_power 51.05 pA against the bench's mean 102.10 pA"),
    (('value : 99.732;', 'value : x99;'), r"when 'A&TE_B': value: 'x99' is not a number"),
    (('      value : 99.732;\n', ''), r"when 'A&TE_B': value: None is not a number"),
])
def test_crosscheck_fails_a_wrong_einvn_state(change, says):
    library = case_liberty("lm_einvn_1.lib", change)
    with pytest.raises(leakage.LeakageError, match=says) as failed:
        leakage.crosscheck(library, "lm_einvn_1", einvn_points(), VDD)
    print(failed.value)


@pytest.mark.parametrize("change, says", [
    (('value : 0.36852;\n    }\n    leakage_power () {\n      when : "CLK&D\'&IQ";',
      'value : 0.73704;\n    }\n    leakage_power () {\n      when : "CLK&D\'&IQ";'),
     r"when 'CLK&!D&!IQ': 614.20 pA"),
    (('when : "CLK&D&!IQ";', 'when : "CLK&D&IQ";'), r"state CLK D Q\(stored\) = 1 1 1 has two groups"),
    (('when : "!CLK*D*IQN";', 'when : "!CLK*!D*IQN";'), r"state CLK D Q\(stored\) = 0 0 0 has two groups"),
])
def test_crosscheck_fails_a_wrong_saff_state(change, says):
    # the stored value does not change the figure of lm_saff_1, so an inverted IQ is caught by coverage
    library = case_liberty("lm_saff_1.lib", change)
    with pytest.raises(leakage.LeakageError, match=says) as failed:
        leakage.crosscheck(library, "lm_saff_1", saff_points(), VDD)
    print(failed.value)


def test_crosscheck_needs_the_cell_and_its_states():
    library = case_liberty("lm_einvn_1.lib")
    with pytest.raises(leakage.LeakageError, match="no cell lm_xor2_1"):
        leakage.crosscheck(library, "lm_xor2_1", einvn_points(), VDD)
    with pytest.raises(leakage.LeakageError, match="no bench figures"):
        leakage.crosscheck(library, "lm_einvn_1", [], VDD)
    unitless = case_liberty("lm_einvn_1.lib", ('leakage_power_unit : "1pW";', ""))
    with pytest.raises(leakage.LeakageError, match="leakage_power_unit: cannot read the unit"):
        leakage.crosscheck(unitless, "lm_einvn_1", einvn_points(), VDD)


def test_crosscheck_passes_the_kit_liberty_of_xor2(runner):
    # the kit characterised sg13g2_xor2_1 by its own runs; its states must agree with the bench's
    library = liberty.read(spice.kit_liberty("ss"))
    checks = leakage.crosscheck(library, "sg13g2_xor2_1", cell_points("sg13g2_xor2_1", "ss", runner), 1.08)
    for check in checks:
        print(f"{check.when}: kit {check.liberty * 1e12:.1f} pA, bench {check.own * 1e12:.1f} pA")
    assert len(checks) == 4


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_built_liberty_states_agree_with_the_bench(corner, runner):
    library = leakage.read_liberty(leakage.built_liberty(corner), "built Liberty")
    conditions = leakage.corner_setting(corner)
    cells = leakage.library_cells()
    netlists = {cell: leakage.Netlist.read(cell) for cell in cells}
    points = leakage.measure_all(netlists, conditions, spice.Runner(runner.folder / f"built_{corner}"), 4)
    for cell in cells:
        checks = leakage.crosscheck(library, cell, points[cell], conditions.vdd)
        ratios = ", ".join(f"{check.when} {check.liberty / check.own:.3f}" for check in checks)
        print(f"{cell} at {corner}: {ratios}")
