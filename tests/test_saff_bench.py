"""lm_saff_1 bench tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from leakmux import ROOT
from leakmux.netlist import read_cdl

sys.path.insert(0, str(ROOT / "benches" / "saff"))
import saff_bench as bench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "saff"
VDD = 1.08


# bisection
def calls_of(passes):
    seen = []

    def wrapped(x):
        seen.append(x)
        return passes(x)
    return wrapped, seen


def test_bisect_with_the_passing_end_above():
    passes, seen = calls_of(lambda x: x >= 0.137)
    good, bad = bench.bisect(passes, 1.0, -0.5, 10)
    assert bad < 0.137 <= good
    assert good - bad == pytest.approx(1.5 / 2 ** 10)
    assert len(seen) == 12 and seen[:2] == [1.0, -0.5]


def test_bisect_with_the_passing_end_below():
    passes, seen = calls_of(lambda x: x <= -0.213)
    good, bad = bench.bisect(passes, -0.9, 0.4, 8)
    assert good <= -0.213 < bad
    assert bad - good == pytest.approx(1.3 / 2 ** 8)
    assert len(seen) == 10


def test_bisect_refuses_a_wrong_bracket():
    with pytest.raises(bench.BenchError, match="passing end"):
        bench.bisect(lambda x: x >= 0.137, 0.1, -0.5, 10)
    with pytest.raises(bench.BenchError, match="failing end"):
        bench.bisect(lambda x: x >= 0.137, 1.0, 0.2, 10)


def test_search_leaves_a_passing_island():
    # passes near the edge again below a slow band: the setup is the edge of the band
    passes, seen = calls_of(lambda x: x >= 0.5 or 0.05 <= x <= 0.15)
    good, bad = bench.monotonic_search(passes, 0.6, -0.4, 10)
    assert bad < 0.5 <= good and good - bad < 0.001
    assert any(0.05 <= x <= 0.15 for x in seen[2:12]) and len(seen) > 2 + 10 + 4


def test_search_fails_when_pass_and_fail_keep_alternating():
    # passing bands 10 ps wide between failing ones up to 0.995, so a check point always finds a failure
    def comb(x):
        return x >= 0.995 or (x > 0 and math.floor(x * 100 + 1e-9) % 2 == 0)

    with pytest.raises(bench.BenchError, match="alternate after 3 rounds"):
        bench.monotonic_search(comb, 1.0, -0.4, 10)


# pass and fail of one capture
def capture(**changes):
    values = {"q_before": 0.0, "qn_before": VDD, "q_end": VDD, "qn_end": 0.0, "q_due": 0.8, "qn_due": 0.2}
    values.update(changes)
    return values


def test_capture_passes_inside_its_limits():
    assert bench.judge(capture(), VDD, 1, reference=(5e-9, 2e-10, 2e-10))
    assert bench.judge(capture(q_end=0.9 * VDD + 1e-6, qn_end=0.1 * VDD - 1e-6), VDD, 1, (5e-9, 2e-10, 2e-10))


def test_capture_fails_just_past_each_limit():
    reference = (5e-9, 2e-10, 2e-10)
    assert not bench.judge(capture(q_end=0.9 * VDD - 1e-6), VDD, 1, reference)
    assert not bench.judge(capture(qn_end=0.1 * VDD + 1e-6), VDD, 1, reference)
    assert not bench.judge(capture(q_due=VDD / 2 - 1e-6), VDD, 1, reference)
    assert not bench.judge(capture(qn_due=VDD / 2 + 1e-6), VDD, 1, reference)
    assert bench.judge(capture(q_due=VDD / 2 + 1e-6, qn_due=VDD / 2 - 1e-6), VDD, 1, reference)


def test_deadline_is_ten_percent_past_the_settled_delay():
    text, names = bench.capture_measures(VDD, 1, reference=(5e-9, 2e-10, 3e-10))
    due = dict(re.findall(r"(q_due|qn_due) find v\(\w+\) at=(\S+)", text))
    assert float(due["q_due"]) == pytest.approx(5e-9 + 1.1 * 2e-10, abs=1e-15)
    assert float(due["qn_due"]) == pytest.approx(5e-9 + 1.1 * 3e-10, abs=1e-15)
    assert {"q_due", "qn_due", "offset", "q_end"} <= set(names)


def test_a_lost_first_state_is_an_error_not_a_fail():
    with pytest.raises(bench.BenchError, match="did not start with 0 stored"):
        bench.judge(capture(q_before=0.5), VDD, 1)


# ngspice output
def test_measures_read_from_ngspice_output():
    names = ["q_before", "qn_before", "q_end", "qn_end", "tclk", "tq", "tqn", "clk_slew", "d_slew"]
    text = (CASES / "measure_failed.out").read_text()
    with pytest.raises(bench.BenchError, match=r"measure failed or missing: tq\nngspice said: Error: measure  tq  trig"):
        bench.read_measures(text, names, "measure_failed.out")
    values = bench.read_measures(text, [name for name in names if name != "tq"], "measure_failed.out")
    assert values["tqn"] == pytest.approx(2.613295e-10)


def test_garbled_output_fails():
    text = (CASES / "garbled.out").read_text()
    with pytest.raises(bench.BenchError, match="unreadable value"):
        bench.read_measures(text, ["tq", "tqn"], "garbled.out")
    with pytest.raises(bench.BenchError, match="clk_slew"):
        bench.read_measures(text, ["tq", "clk_slew"], "garbled.out")


def test_repeated_or_non_finite_measure_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.read_measures("tq = 1e-10\ntq = 2e-10\n", ["tq"], "text")
    with pytest.raises(bench.BenchError, match="nan"):
        bench.read_measures("tq = nan\n", ["tq"], "text")


# kit files
def test_wrong_kit_names_the_missing_file():
    with pytest.raises(bench.BenchError, match=r"nokit/libs\.tech/ngspice/models/cornerMOSlv\.lib"):
        bench.kit_paths(os.environ.get("PDK_ROOT", "/opt/pdk"), kit="nokit")


def test_missing_osdi_is_named():
    with pytest.raises(bench.BenchError, match="psp103_missing.osdi"):
        bench.osdi_lines(CASES / "spiceinit_missing_osdi", "/opt/pdk")


# schematic
def test_schematic_within_generator_limits():
    cell = read_cdl(ROOT / "cells" / "lm_saff_1.cdl", "lm_saff_1")
    assert cell.ports == ("CLK", "D", "Q", "QN", "VDD", "VSS")
    assert len(cell.devices) == 26
    bench.check_limits(cell)
    devices = {device.name: device for device in cell.devices}
    for pull_up, pull_down, output in (("MP11", "MN11", "Q"), ("MP12", "MN12", "QN")):
        assert devices[pull_up].drain == devices[pull_down].drain == output
        assert devices[pull_up].width >= 1.12 and devices[pull_down].width >= 0.74
    assert devices["MN5"].gate == "VDD"
    # the inner nodes are precharged from set_bar and reset_bar while CLK is low
    for device, inner, node in (("MP5", "left", "set_bar"), ("MP6", "right", "reset_bar")):
        assert devices[device].gate == "CLK"
        assert {devices[device].drain, devices[device].source} == {inner, node}


def test_limits_refuse_each_kind_of_device():
    cell = read_cdl(CASES / "lm_saff_outside.cdl")
    with pytest.raises(bench.BenchError) as caught:
        bench.check_limits(cell)
    message = str(caught.value)
    assert "MN0 finger width 0.900 above 0.85" in message
    assert "MP0 l=0.15" in message
    assert "MN1 finger width 0.6175 off the 0.005 um grid" in message
    assert "MP1 finger width 0.250 below 0.3" in message


# Verilog model
def test_verilog_model():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = ROOT / "build" / "test_saff" / "verilog"
    build.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-Wall", "-o", str(build / "tb.vvp"), str(ROOT / "verilog" / "lm_saff_1.v"),
                    str(CASES / "lm_saff_1_tb.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(build / "tb.vvp")], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "PASS" in result.stdout.splitlines() and "FAIL" not in result.stdout
    assert result.stdout.count("ok ") == 13


# real run at ss, checked against a plain transient
@pytest.fixture(scope="module")
def bench_at_ss():
    build = ROOT / "build" / "test_saff" / "bench"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "saff" / "saff_bench.py"), "--corner", "ss",
                             "--figures", "none", "--build", str(build)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    return result.stdout


def printed_delay(text, label):
    match = re.search(rf"^\s*{re.escape(label)}\s+(\S+)\s+(\S+)$", text, re.M)
    assert match, f"no line {label!r} in the bench output"
    return float(match.group(1))


def test_bench_captures_both_levels(bench_at_ss):
    assert re.search(r"^captured 1: yes", bench_at_ss, re.M)
    assert re.search(r"^captured 0: yes", bench_at_ss, re.M)
    for label in ("Q rising (captures 1)", "Q falling (captures 0)", "QN rising (captures 0)",
                  "QN falling (captures 1)", "worst"):
        delay = printed_delay(bench_at_ss, label)
        assert math.isfinite(delay) and 0 < delay < 1.0


def crossing(times, volts, level, rising, after):
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        low, high = volts[k - 1], volts[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


# the bench and the plain transient agree within 0.2 % on each edge
TOLERANCE = 0.005


def test_clock_to_q_against_a_plain_transient(bench_at_ss):
    # the same cell, drivers, load and history (CLK low from a DC start, D 1.5 ns before the edge),
    # built here with pulse sources, a 2.5 ps step and no measure statements
    pdk_root = os.environ.get("PDK_ROOT", "")
    paths = bench.kit_paths(pdk_root)
    folder = ROOT / "build" / "test_saff" / "plain"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    osdi = "\n".join(bench.osdi_lines(paths["spiceinit"], pdk_root))
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    cdl = (ROOT / "cells" / "lm_saff_1.cdl").read_text()
    (folder / "cell.spice").write_text(re.sub(r"^M", "XM", cdl, flags=re.M))
    full = 0.0966 / 0.6
    lines = [f".lib {paths['models']} mos_ss", ".include cell.spice", f".include {paths['kit_cells']}",
             ".temp 125", "vdd vdd 0 1.08", "vss vss 0 0"]
    for level in (1, 0):
        start, end = (1.08, 0) if level else (0, 1.08)
        lines += [
            f"vclk{level} clk_in{level} 0 pulse(1.08 0 {2 - full / 2}n {full}n {full}n {1 - full}n 10n)",
            f"vd{level} d_in{level} 0 pulse({start} {end} {0.5 - full / 2}n {full}n {full}n 10n 20n)",
            f"xclk{level} clk{level} clk_in{level} vdd vss sg13g2_inv_1",
            f"xd{level} d{level} d_in{level} vdd vss sg13g2_inv_1",
            f"xdut{level} clk{level} d{level} q{level} qn{level} vdd vss lm_saff_1",
            f"cq{level} q{level} 0 8f", f"cqn{level} qn{level} 0 8f",
            f".ic v(xdut{level}.q_latch)={1.08 * (1 - level)} v(xdut{level}.qn_latch)={1.08 * level}",
        ]
    deck = "* lm_saff_1 plain transient\n" + "\n".join(lines) + """
.control
tran 2.5p 3.5n 0 2.5p
wrdata plain.txt v(clk1) v(q1) v(qn1) v(clk0) v(q0) v(qn0)
.endc
.end
"""
    (folder / "plain.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "plain.cir"], cwd=folder, capture_output=True, text=True, check=True)
    rows = [[float(x) for x in line.split()] for line in (folder / "plain.txt").read_text().splitlines() if line.strip()]
    times = [row[0] for row in rows]
    clk1, q1, qn1, clk0, q0, qn0 = ([row[k] for row in rows] for k in (1, 3, 5, 7, 9, 11))
    half = 0.54

    edge_1 = crossing(times, clk1, half, True, 1.5e-9)
    edge_0 = crossing(times, clk0, half, True, 1.5e-9)
    plain = {"Q rising (captures 1)": crossing(times, q1, half, True, edge_1) - edge_1,
             "QN falling (captures 1)": crossing(times, qn1, half, False, edge_1) - edge_1,
             "Q falling (captures 0)": crossing(times, q0, half, False, edge_0) - edge_0,
             "QN rising (captures 0)": crossing(times, qn0, half, True, edge_0) - edge_0}
    for label, delay in plain.items():
        printed = printed_delay(bench_at_ss, label)
        print(f"{label}: bench {printed:.4f} ns, plain transient {delay * 1e9:.4f} ns")
        assert printed == pytest.approx(delay * 1e9, rel=TOLERANCE)

    # the two Q edges differ by more than twice the tolerance, so a swapped edge fails above
    rise, fall = plain["Q rising (captures 1)"], plain["Q falling (captures 0)"]
    assert abs(rise - fall) > 2 * TOLERANCE * max(rise, fall)
