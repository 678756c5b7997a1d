"""Flip-flop clock-history bench and characteriser step bench"""

import math
import re
import shutil
from pathlib import Path

import pytest

from leakmux import history, liberty, spice, steps
from leakmux.char.describe import describe

CASES = Path(__file__).parent / "cases" / "history"
FLOP = CASES / "flop.lib"
MUX = CASES / "mux.lib"


def point(delay, table, history_name="dc", output="Q", store=1, slew=0.0966):
    return history.Point(output, store, history_name, slew, 0.0078, delay, table)


# judging

def test_a_point_misses_only_past_both_limits():
    # 5 % of 0.4 ns is 20 ps; 2 ps is 5 % of 40 ps
    assert not point(0.4199, 0.4).misses()
    assert point(0.4201, 0.4).misses()
    assert point(0.3799, 0.4).misses()
    assert not point(0.0419, 0.04).misses()     # 4.75 %
    assert not point(0.0319, 0.03).misses()     # 6.3 % but 1.9 ps
    assert point(0.0321, 0.03).misses()         # 7 % and 2.1 ps


def test_worst_takes_the_largest_error_over_2_ps_in_both_orders():
    late = point(0.46, 0.4)                     # +15 %
    early = point(0.36, 0.4, output="QN")       # -10 %
    small = point(0.0319, 0.03)                 # 6.3 % but 1.9 ps
    for order in ([late, early, small], [small, early, late]):
        assert history.worst(order) == pytest.approx(15.0)
    assert history.worst([small, point(0.4, 0.4)]) == 0.0
    # within 5 % but 16 ps off, and 7 % at 2.1 ps, both count
    assert history.worst([small, point(0.416, 0.4)]) == pytest.approx(4.0)
    assert history.worst([point(0.0321, 0.03), point(0.416, 0.4)]) == pytest.approx(7.0)
    assert history.rows_missed([late, early, small]) == [("Q", 1, 0.0966), ("QN", 1, 0.0966)]


def test_delay_tables_read_both_outputs_and_edges():
    tables = history.delay_tables(FLOP)
    assert sorted(tables) == [("Q", "fall"), ("Q", "rise"), ("QN", "fall"), ("QN", "rise")]
    assert history.table_value(tables[("QN", "rise")], 0.0966, 0.0078, "QN") == 0.55
    with pytest.raises(history.HistoryError, match="no grid point"):
        history.table_value(tables[("Q", "rise")], 0.0966, 0.005, "Q")


def test_delay_tables_refuse_a_missing_table_or_file(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(re.sub(r"cell_fall \(t\) \{[^}]*\}", "", FLOP.read_text(), count=1))
    with pytest.raises(history.HistoryError, match="Q has no cell_fall"):
        history.delay_tables(path)
    with pytest.raises(liberty.LibertyError, match="Liberty file missing"):
        history.delay_tables(tmp_path / "none.lib")


def test_rising_follows_the_function():
    cell = describe("lm_saff_1", ["CLK", "D", "Q", "QN", "VDD", "VSS"])
    assert history.rising(cell, "Q", 1) and not history.rising(cell, "Q", 0)
    assert history.rising(cell, "QN", 0) and not history.rising(cell, "QN", 1)


def test_step_table_figures_pick_the_arc_of_the_when(tmp_path):
    assert steps.table_figures(MUX, steps.POINT) == ("rise", 0.51, 0.0384)
    other = steps.Point("S", False, "!A0&A1", {"A0": 0, "A1": 1}, "X", False, 2.5074, 0.001)
    assert steps.table_figures(MUX, other) == ("fall", 0.49, 0.0412)
    missing = steps.Point("S", False, "A0&A1", {"A0": 1, "A1": 1}, "X", True, 2.5074, 0.001)
    with pytest.raises(steps.StepError, match="no arc S to X when A0&A1"):
        steps.table_figures(MUX, missing)
    off_grid = steps.Point("S", False, "A0&!A1", {"A0": 1, "A1": 0}, "X", True, 2.0, 0.001)
    with pytest.raises(steps.StepError, match="no grid point"):
        steps.table_figures(MUX, off_grid)


def test_benches_refuse_a_missing_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert history.main(["--corner", "ss", "--liberty", str(FLOP), "--netlist", str(tmp_path / "none.spice"),
                         "--folder", str(tmp_path / "runs")]) == 1
    assert "netlist missing" in capsys.readouterr().err
    assert steps.main(["--corner", "tt", "--liberty", str(MUX), "--netlist", str(tmp_path / "none.spice"),
                       "--folder", str(tmp_path / "runs")]) == 1
    assert "netlist missing" in capsys.readouterr().err


# simulations on the built cells

def built(cell):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)
    path = spice.EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make liberty", pytrace=False)
    return spice.subckt(path, cell)


def crossing(times, volts, level, rising, after):
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        before, now = volts[k - 1] - level, volts[k] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            return times[k - 1] + (times[k] - times[k - 1]) * before / (before - now)
    raise AssertionError(f"no crossing of {level} V after {after} ns")


def test_dc_start_against_a_second_simulation(tmp_path):
    """The first edge from DC at ss, 0.0966 ns and 7.8 fF, against a deck written here that starts the
    latch by initial conditions on its nodes, with a 1 ps step and the crossings found from the waveform;
    Q's fall and rise differ by more than twice the 0.2 % asked, so a swapped edge fails"""
    text, ports = built("lm_saff_1")
    cell = describe("lm_saff_1", ports)
    runner = spice.Runner(tmp_path / "bench")
    vdd = spice.corner("ss").vdd
    found = {}
    for store in (1, 0):
        (_, _, delay), = [entry for entry in history.dc_run(runner, "ss", cell, text, "Q", store, [0.0078])
                          if entry[0] == 0.0966]
        lines = [f"* first edge from DC, stored {1 - store}", *spice.model_lines("ss"), ".temp 125",
                 ".options reltol=1e-4 method=gear", text,
                 "xdut " + " ".join(port.lower() for port in ports) + " lm_saff_1",
                 f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vd d 0 {vdd * store}",
                 f"vclk clk 0 PWL(0 0 1n 0 {1 + 0.0966 / 0.6:.6g}n {vdd})", "cq q 0 7.8f",
                 f".ic v(xdut.q_latch)={vdd * (1 - store)} v(xdut.qn_latch)={vdd * store}",
                 ".control", "tran 0.1p 3n 0 1p", "wrdata wave.txt v(clk) v(q)", ".endc", ".end"]
        spice.Runner(tmp_path / "second").run(f"store{store}", "\n".join(lines) + "\n")
        rows = [line.split() for line in (tmp_path / "second" / f"store{store}" / "wave.txt").read_text().splitlines()]
        times = [float(row[0]) * 1e9 for row in rows]
        clock = [float(row[1]) for row in rows]
        q = [float(row[3]) for row in rows]
        edge = crossing(times, clock, vdd / 2, True, 0.5)
        second = crossing(times, q, vdd / 2, bool(store), edge) - edge
        print(f"stored {1 - store}, Q {'rises' if store else 'falls'}: bench {delay:.4f} ns, second run {second:.4f} ns")
        assert math.isclose(delay, second, rel_tol=0.002)
        found[store] = second
    assert abs(found[1] / found[0] - 1) > 0.004


def test_step_bench_against_a_finer_run(tmp_path):
    """The bench's 2 ps run of its point against the same deck with a 0.5 ps largest step, within 0.1 ps"""
    text, ports = built("lm_mux2_1")
    cell = describe("lm_mux2_1", ports)
    runner = spice.Runner(tmp_path)
    delay, transition = steps.simulate(runner, "tt", cell, text, steps.POINT, "rise")
    finer_delay, finer_transition = steps.simulate(runner, "tt", cell, text, steps.POINT, "rise", step=0.0005)
    print(f"delay {delay:.5f} / {finer_delay:.5f} ns, transition {transition:.5f} / {finer_transition:.5f} ns")
    assert abs(delay - finer_delay) < 1e-4 and abs(transition - finer_transition) < 1e-4
