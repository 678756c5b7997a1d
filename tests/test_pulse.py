"""Flip-flop pulse bench"""

import math
import re
import shutil
from pathlib import Path

import pytest

from leakmux import ROOT, liberty, pulse, spice
from leakmux.netlist import read_cdl

CASES = Path(__file__).parent / "cases" / "pulse"
FLOP = CASES / "flop.lib"
BEFORE_REPAIR = CASES / "lm_saff_1_outputs_on_clock.spice"
VDD = 1.08


def tables():
    return pulse.flop_figures(FLOP)[2]


def result(store=1, q=None, qn=None, phase=False, transition=None, reached=True, slew=0.0966, load=0.3,
           delays=(1.5, 1.4), name="case"):
    case = pulse.Case(name, slew, 0.8, load, load, store, phase)
    q = store * VDD if q is None else q
    qn = (1 - store) * VDD if qn is None else qn
    return pulse.Outcome(case, q, qn, transition, reached, delays)


# Liberty figures

def test_flop_figures_reads_widths_loads_and_transitions():
    widths, capacitance, found = pulse.flop_figures(FLOP)
    assert widths == [(0.0186, 0.2), (0.0966, 0.25), (0.6408, 0.5)]
    assert capacitance == {"Q": 0.3, "QN": 0.25}
    assert pulse.grid_value(found["rise_transition"], 0.0966, 0.3, "rise") == 1.6
    assert pulse.grid_value(found["fall_transition"], 0.6408, 0.18, "fall") == 0.8


@pytest.mark.parametrize("cut, message", [
    (r"timing_type : min_pulse_width;", "no min_pulse_width"),
    (r"rise_constraint \(width_3\) \{[^}]*\}", "no rise_constraint"),
    (r"max_capacitance : 0.25;", "QN has no max_capacitance"),
    (r"fall_transition \(delay_2x2\) \{[^}]*\}", "Q has no fall_transition"),
])
def test_flop_figures_refuses_a_liberty_without_a_part(tmp_path, cut, message):
    text = re.sub(cut, "", FLOP.read_text(), count=1)
    path = tmp_path / "cut.lib"
    path.write_text(text)
    with pytest.raises(pulse.PulseError, match=message):
        pulse.flop_figures(path)


def test_flop_figures_refuses_a_missing_or_garbled_liberty(tmp_path):
    with pytest.raises(liberty.LibertyError, match="Liberty file missing"):
        pulse.flop_figures(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(FLOP.read_text()[:700])
    with pytest.raises(liberty.LibertyError):
        pulse.flop_figures(garbled)


def test_flop_figures_refuses_another_cell(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text(FLOP.read_text().replace("cell (lm_saff_1)", "cell (lm_other_1)"))
    with pytest.raises(liberty.LibertyError, match="no cell lm_saff_1"):
        pulse.flop_figures(path)


def test_grid_value_refuses_a_point_off_the_grid():
    with pytest.raises(pulse.PulseError, match="no grid point"):
        pulse.grid_value(tables()["rise_transition"], 0.0966, 0.25, "Q rise_transition")


# cases

def test_cases_load_each_output_with_its_own_limit():
    widths, capacitance, found_tables = pulse.flop_figures(FLOP)
    # the index holds 0.18 and 0.3 pF; 0.3 pF lies above the 0.25 pF that QN allows
    found = pulse.cases(widths, capacitance, 0.8, found_tables["rise_transition"].index_2)
    width_cases = [case for case in found if not case.phase]
    assert len(width_cases) == 3 * 4 * 2
    assert {(case.q_load, case.qn_load) for case in width_cases} == {
        (0.3, pulse.LIGHT_LOAD), (pulse.LIGHT_LOAD, 0.25), (0.3, 0.25), (0.18, 0.18)}
    assert {(case.clock_slew, case.high) for case in width_cases} == set(widths)
    assert sorted(case.store for case in width_cases) == [0] * 12 + [1] * 12
    phase_cases = [case for case in found if case.phase]
    assert [(case.high, case.q_load, case.qn_load, case.store) for case in phase_cases] == [
        (0.8, 0.3, 0.25, 1), (0.8, 0.3, 0.25, 0)]
    assert len({case.name for case in found}) == len(found)
    assert not any(case.phase for case in pulse.cases(widths, capacitance, None))
    assert len(pulse.cases(widths, capacitance, None)) == 3 * 3 * 2


def test_timeline_judges_long_after_the_tested_pulse():
    case = pulse.Case("case", 0.6408, 0.5, 0.3, 0.3, 1)
    times = pulse.timeline(case)
    assert times["fall"] - times["clock"] == pytest.approx(0.5)
    assert times["judge"] - times["fall"] >= pulse.JUDGE_AFTER
    assert times["clock"] - times["data"] > pulse.DATA_BEFORE
    assert times["preset_fall"] - times["preset_rise"] == pytest.approx(pulse.PRESET_HIGH)


# judging

@pytest.mark.parametrize("store", [1, 0])
def test_stored_limits_on_each_output(store):
    inside, outside = pulse.RAIL * VDD * 0.99, pulse.RAIL * VDD * 1.01
    toward = -1 if store else 1
    assert pulse.stored(result(store), VDD)
    assert pulse.stored(result(store, q=store * VDD + toward * inside), VDD)
    assert not pulse.stored(result(store, q=store * VDD + toward * outside), VDD)
    assert pulse.stored(result(store, qn=(1 - store) * VDD - toward * inside), VDD)
    assert not pulse.stored(result(store, qn=(1 - store) * VDD - toward * outside), VDD)
    # the old level on both outputs is a loss
    assert not pulse.stored(result(store, q=(1 - store) * VDD, qn=store * VDD), VDD)


def test_transition_error_compares_the_edge_that_the_stored_level_gives():
    rising = pulse.transition_error(result(1, phase=True, transition=1.68), tables())
    falling = pulse.transition_error(result(0, phase=True, transition=1.68), tables())
    assert rising == (pytest.approx(5.0), 1.6)
    assert falling == (pytest.approx(40.0), 1.2)
    assert pulse.transition_error(result(1, phase=True, transition=None), tables()) is None


def test_pushout_takes_the_output_that_differs_more_in_both_orders():
    long = result(delays=(1.0, 2.0))
    assert pulse.pushout(result(delays=(1.06, 2.04)), long) == pytest.approx(6.0)
    assert pulse.pushout(result(delays=(1.02, 2.12)), long) == pytest.approx(6.0)
    assert pulse.pushout(result(delays=(0.93, 2.04)), long) == pytest.approx(-7.0)
    assert pulse.pushout(result(delays=(1.02, None)), long) is None
    assert pulse.pushout(result(delays=(1.02, 2.0)), result(delays=(None, 2.0))) is None


def test_tally_counts_losses_and_takes_the_largest_errors_in_both_orders():
    lost_one = result(1, q=0.0, qn=VDD, name="lost")
    early = result(1, delays=(0.95, 1.4), name="early")
    late = result(0, delays=(1.5, 1.442), name="late")
    twins = {"lost": result(1), "early": result(1, delays=(1.0, 1.4)), "late": result(0, delays=(1.5, 1.4))}
    slow = result(1, phase=True, transition=1.6 * 1.07, name="slow")
    fast = result(0, phase=True, transition=1.2 * 0.91, name="fast")
    for order in ([lost_one, early, late, slow, fast], [fast, slow, late, early, lost_one]):
        lost, delay_error, transition_error, lines = pulse.tally(order, twins, tables(), VDD)
        assert lost == 1
        assert delay_error == pytest.approx(5.0)
        assert transition_error == pytest.approx(9.0)
        assert len(lines) == 5
    lost, delay_error, transition_error, _ = pulse.tally([result(1, name="a")], {"a": result(1)}, tables(), VDD)
    assert (lost, delay_error, transition_error) == (0, 0.0, None)


def test_tally_fails_without_a_stored_twin_or_an_edge():
    with pytest.raises(pulse.PulseError, match="long-pulse twin"):
        pulse.tally([result(1, name="a")], {}, tables(), VDD)
    with pytest.raises(pulse.PulseError, match="long-pulse twin"):
        pulse.tally([result(1, name="a")], {"a": result(1, q=0.0, qn=VDD)}, tables(), VDD)
    with pytest.raises(pulse.PulseError, match="output edge is missing"):
        pulse.tally([result(1, name="a", delays=(1.5, None))], {"a": result(1)}, tables(), VDD)


def test_tally_fails_when_q_never_left_its_level():
    with pytest.raises(pulse.PulseError, match="never left its old level"):
        pulse.tally([result(1, phase=True, transition=None)], {}, tables(), VDD)


def test_tally_marks_a_lower_bound():
    _, _, error, lines = pulse.tally([result(1, phase=True, transition=31.0, reached=False)], {}, tables(), VDD)
    assert "at least" in lines[0] and error > 1000


def test_twin_has_the_long_pulse():
    case = pulse.Case("width_case", 0.0966, 0.2, 0.3, 0.001, 0)
    long = pulse.twin(case)
    assert (long.name, long.high) == ("width_case_long", pulse.LONG_HIGH)
    assert (long.clock_slew, long.q_load, long.qn_load, long.store) == (0.0966, 0.3, 0.001, 0)


def test_outcome_refuses_output_without_the_levels():
    case = pulse.Case("case", 0.0966, 0.25, 0.3, 0.001, 1)
    with pytest.raises(spice.SpiceError, match="missing qn_end"):
        pulse.outcome(case, "q_end = 1.08\n", VDD)
    with pytest.raises(spice.SpiceError, match="not finite q_end"):
        pulse.outcome(case, "q_end = nan\nqn_end = 0.0\n", VDD)


def test_outcome_reads_a_transition_or_its_lower_bound():
    case = pulse.Case("case", 0.0966, 0.8, 0.3, 0.3, 1, True)
    full = pulse.outcome(case, "q_end = 1.08\nqn_end = 0\nq_slew = 1.7e-09\nq_start = 16e-09\n"
                               "q_delay = 1.5e-09\nqn_delay = 1.4e-09\n", VDD)
    assert (full.transition, full.reached) == (pytest.approx(1.7), True)
    assert full.delays == (pytest.approx(1.5), pytest.approx(1.4))
    judge = pulse.timeline(case)["judge"]
    partial = pulse.outcome(case, "q_end = 0.5\nqn_end = 0.5\nq_start = 16e-09\n", VDD)
    assert (partial.transition, partial.reached) == (pytest.approx(judge - 16.0), False)
    still = pulse.outcome(case, "q_end = 0\nqn_end = 1.08\n", VDD)
    assert still.transition is None


def test_block_phase_is_half_the_block_clock(tmp_path):
    assert spice.block_phase("tt", {}) == pytest.approx(0.5)
    assert spice.block_phase("ss", {}) == pytest.approx(0.8)
    assert spice.block_phase("ss", {"SIGNOFF_PRBS_CLOCK_NS": "2.0"}) == pytest.approx(1.0)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss"\nvdd = 1.08\n')
    with pytest.raises(spice.SpiceError, match="no prbs_clock_ns"):
        spice.block_phase("ss", {}, limits)
    with pytest.raises(spice.SpiceError, match="has no corner nokit"):
        spice.block_phase("nokit", {}, limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.block_phase("ss", {}, limits)


def test_signoff_corner_must_match():
    assert spice.check_signoff_corner("ss", {"SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125"}).vdd == 1.08
    with pytest.raises(spice.SpiceError, match="SIGNOFF_TEMP is 25"):
        spice.check_signoff_corner("ss", {"SIGNOFF_TEMP": "25"})
    with pytest.raises(spice.SpiceError, match="unknown corner 'nokit'"):
        spice.check_signoff_corner("nokit", {})

def test_main_refuses_a_missing_netlist_and_a_wrong_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pulse.main(["--corner", "ss", "--liberty", str(FLOP), "--netlist", str(tmp_path / "none.spice"),
                       "--folder", str(tmp_path / "runs")]) == 1
    assert "netlist missing" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pulse.main(["--corner", "ss", "--liberty", str(FLOP), "--netlist", str(BEFORE_REPAIR),
                       "--folder", str(tmp_path / "runs")]) == 1
    assert "SIGNOFF_VDD is 1.2" in capsys.readouterr().err


# simulations on the kit's models

def needs_kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)
    spice.kit_root()


def repaired_netlist(folder):
    """cells/lm_saff_1.cdl as an ngspice subcircuit, each device a call of the kit's model"""
    cell = read_cdl(ROOT / "cells" / "lm_saff_1.cdl", "lm_saff_1")
    models = {"N": "sg13_lv_nmos", "P": "sg13_lv_pmos"}
    lines = [f".subckt lm_saff_1 {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{models[device.kind]} w={device.width:g}u l={device.length:g}u ng={device.fingers}")
    lines.append(".ends")
    path = Path(folder) / "lm_saff_1.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(folder, netlist, case, corner="ss"):
    text, ports = spice.subckt(netlist, "lm_saff_1")
    setting = spice.corner(corner)
    header = "\n".join(spice.model_lines(corner) + [f".temp {setting.temp}"])
    runner = spice.Runner(folder)
    return pulse.outcome(case, runner.run(case.name, pulse.deck_text(case, header, setting.vdd, text, ports)),
                         setting.vdd)


def test_the_flop_before_its_repair_loses_a_loaded_state(tmp_path):
    needs_kit()
    case = pulse.Case("qn_heavy_1", 0.0966, 0.2976, pulse.LIGHT_LOAD, 0.3, 1)
    outcome = simulate(tmp_path, BEFORE_REPAIR, case)
    assert not pulse.stored(outcome, VDD)
    light = pulse.Case("light_1", 0.0966, 0.2976, pulse.LIGHT_LOAD, pulse.LIGHT_LOAD, 1)
    assert pulse.stored(simulate(tmp_path, BEFORE_REPAIR, light), VDD)


def test_the_repaired_flop_keeps_the_same_case(tmp_path):
    needs_kit()
    case = pulse.Case("qn_heavy_1", 0.0966, 0.2976, pulse.LIGHT_LOAD, 0.3, 1)
    assert pulse.stored(simulate(tmp_path, repaired_netlist(tmp_path), case), VDD)


def crossing(times, volts, level, rising, after):
    """First crossing of level after a time, by straight-line interpolation"""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        before, now = volts[k - 1] - level, volts[k] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            return times[k - 1] + (times[k] - times[k - 1]) * before / (before - now)
    raise AssertionError(f"no crossing of {level} V after {after} ns")


def fine_figures(folder, netlist, case):
    """Q's 20-80 % time and its delay from CLK from a 2 ps run of the bench's deck without its
    measures, crossings found here"""
    text, ports = spice.subckt(netlist, "lm_saff_1")
    deck = pulse.deck_text(case, "\n".join(spice.model_lines("ss") + [".temp 125"]), VDD, text, ports)
    deck = re.sub(r"^tran .*$", f"tran 0.2p {pulse.timeline(case)['judge']:.6g}n 0 2p", deck, flags=re.M)
    deck = re.sub(r"^(meas|print) .*\n", "", deck, flags=re.M)
    deck = deck.replace(".endc", "wrdata q.txt v(q) v(clk)\n.endc")
    spice.Runner(folder).run(case.name, deck)
    rows = [line.split() for line in (Path(folder) / case.name / "q.txt").read_text().splitlines()]
    times = [float(row[0]) * 1e9 for row in rows]
    volts = [float(row[1]) for row in rows]
    clock = [float(row[3]) for row in rows]
    after = pulse.timeline(case)["clock"] - 0.1
    low, high = 0.2 * VDD, 0.8 * VDD
    edge = crossing(times, clock, VDD / 2, True, after)
    delay = crossing(times, volts, VDD / 2, bool(case.store), after) - edge
    if case.store:
        return crossing(times, volts, high, True, after) - crossing(times, volts, low, True, after), delay
    return crossing(times, volts, low, False, after) - crossing(times, volts, high, False, after), delay


def test_transition_and_delay_against_a_second_simulation(tmp_path):
    """Q's rise and fall in the block's high phase at ss, their 20-80 % times within 2 % and their delays
    from CLK within 1 % of a second run; the two edges differ by more than twice that, so a swapped
    edge fails"""
    needs_kit()
    netlist = repaired_netlist(tmp_path)
    found = {}
    for store in (1, 0):
        case = pulse.Case(f"phase_{store}", 0.0966, 0.8, 0.3, 0.3, store, True)
        outcome = simulate(tmp_path, netlist, case)
        assert pulse.stored(outcome, VDD) and outcome.reached
        fine, delay = fine_figures(tmp_path / "second", netlist, case)
        assert math.isclose(outcome.transition, fine, rel_tol=0.02), (store, outcome.transition, fine)
        assert math.isclose(outcome.delays[0], delay, rel_tol=0.01), (store, outcome.delays[0], delay)
        found[store] = fine, delay
    assert abs(found[1][0] / found[0][0] - 1) > 0.04, found
    assert abs(found[1][1] / found[0][1] - 1) > 0.02, found
