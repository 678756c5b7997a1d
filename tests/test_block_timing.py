"""block_timing bench tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from leakmux import ROOT

CASES = Path(__file__).parent / "cases" / "block_timing"
BENCH = ROOT / "benches" / "block_timing" / "block_timing.tcl"
CLOCKS = {"tt": "1.0", "ss": "1.6"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def project(folder, netlist="first_slow.v", spef="first_slow.spef"):
    """A project tree with the committed Liberty and SDC, and a case in place of the routed block"""
    (folder / "lib").symlink_to(ROOT / "lib")
    (folder / "block" / "prbs7").mkdir(parents=True)
    (folder / "block" / "prbs7" / "prbs7.sdc").symlink_to(ROOT / "block" / "prbs7" / "prbs7.sdc")
    (folder / "build" / "block").mkdir(parents=True)
    shutil.copy(CASES / netlist, folder / "build" / "block" / "6_final.v")
    shutil.copy(CASES / spef, folder / "build" / "block" / "6_final.spef")
    shutil.copytree(CASES / "extracted", folder / "build" / "extracted")
    given = folder / "given.spice"
    given.write_text((CASES / "extracted" / "lm_saff_1.spice").read_text()
                     + (CASES / "extracted" / "lm_mux2_1.spice").read_text())
    return folder


def bench(folder, corner="tt", **changes):
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_PRBS_CLOCK_NS=CLOCKS[corner],
                       SIGNOFF_NETLIST=str(folder / "given.spice"))
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(BENCH)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    return done


def figures(done):
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(FIGURE.findall(done.stdout))
    assert sorted(found) == ["hold_slack_ns", "setup_slack_ns"], done.stdout
    return {name: float(value) for name, value in found.items()}


def refused(done, *words):
    assert done.returncode != 0
    assert not FIGURE.search(done.stdout), "a failed run must print no figure"
    # OpenSTA writes its stderr channel to stdout
    message = (done.stdout + done.stderr).strip().split("\n")[-1]
    assert message.startswith("block_timing: "), message
    for word in words:
        assert word in message
    return message


def endpoint_slacks(folder, corner):
    """Slack of every register input and output port, from a separate query"""
    library = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}[corner]
    ours = {"tt": "tt_1p20V_25C", "ss": "ss_1p08V_125C"}[corner]
    script = folder / "endpoints.tcl"
    script.write_text(f"""
read_liberty lib/leakmux_{ours}.lib
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{library}.lib
read_verilog build/block/6_final.v
link_design prbs7
read_spef build/block/6_final.spef
set ::prbs_clock_ns {CLOCKS[corner]}
read_sdc block/prbs7/prbs7.sdc
set_propagated_clock [all_clocks]
foreach pin [all_registers -data_pins] {{
    puts "[get_full_name $pin] [get_property $pin slack_max] [get_property $pin slack_min]"
}}
foreach check {{max min}} {{
    report_checks -path_delay $check -to [all_outputs] -format end -digits 6
}}
""")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                          capture_output=True, text=True, timeout=120, check=True)
    setup, hold = {}, {}
    for name, late, early in re.findall(r"^(\S+/D) (\S+) (\S+)$", done.stdout, re.M):
        setup[name], hold[name] = float(late), float(early)
    ports = re.findall(r"^(\S+) \(output\)\s+\S+\s+\S+\s+(\S+) \(", done.stdout, re.M)
    assert len(ports) == 2, done.stdout
    setup["out_p"], hold["out_p"] = float(ports[0][1]), float(ports[1][1])
    return setup, hold


# worst slack: unequal endpoints, the slow one first and then second
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("case", ["first_slow", "second_slow"])
def test_worst_slack_of_every_endpoint(tmp_path, case, corner):
    folder = project(tmp_path, f"{case}.v", f"{case}.spef")
    printed = figures(bench(folder, corner))
    setup, hold = endpoint_slacks(folder, corner)
    print(f"{case} at {corner}: setup {setup}, hold {hold}")

    # the case must hold slacks far apart, or a pick of the best would pass too
    slow, fast = ("first/D", "second/D") if case == "first_slow" else ("second/D", "first/D")
    assert setup[slow] < setup[fast] - 0.2
    assert hold[fast] < hold[slow] - 0.2
    assert printed["setup_slack_ns"] == pytest.approx(min(setup.values()), abs=1e-4)
    assert printed["hold_slack_ns"] == pytest.approx(min(hold.values()), abs=1e-4)
    assert min(setup, key=setup.get) == slow
    assert min(hold, key=hold.get) == fast


def test_clock_period_is_the_corners(tmp_path):
    folder = project(tmp_path)
    base = figures(bench(folder))
    longer = figures(bench(folder, SIGNOFF_PRBS_CLOCK_NS="1.2"))

    # the worst setup path is register to register, so it gains the whole 0.2 ns
    assert longer["setup_slack_ns"] == pytest.approx(base["setup_slack_ns"] + 0.2, abs=1e-3)
    assert longer["hold_slack_ns"] == pytest.approx(base["hold_slack_ns"], abs=1e-3)


@pytest.mark.parametrize("period", ["0", "-1.0", "1.0ns", ""])
def test_period_not_positive_fails(tmp_path, period):
    refused(bench(project(tmp_path), SIGNOFF_PRBS_CLOCK_NS=period), "SIGNOFF_PRBS_CLOCK_NS")


def test_unknown_corner_fails(tmp_path):
    refused(bench(project(tmp_path), SIGNOFF_CORNER="ff"), "no Liberty for corner ff")


@pytest.mark.parametrize("missing", ["build/block/6_final.v", "build/block/6_final.spef",
                                     "block/prbs7/prbs7.sdc", "lib/leakmux_tt_1p20V_25C.lib"])
def test_missing_file_fails(tmp_path, missing):
    folder = project(tmp_path)
    if missing.startswith("lib/"):
        (folder / "lib").unlink()
        (folder / "lib").mkdir()
    else:
        (folder / missing).unlink()
    refused(bench(folder), f"cannot read {missing}")


def test_unlinked_cell_fails(tmp_path):
    folder = project(tmp_path)
    netlist = folder / "build" / "block" / "6_final.v"
    netlist.write_text(netlist.read_text().replace("lm_mux2_1 slow2", "lm_mux9_1 slow2"))
    refused(bench(folder), "cannot link prbs7", "module lm_mux9_1 not found for instance slow2")


# parasitics: an unloaded driver may have none (QN of second), a loaded one may not
def test_loaded_net_without_parasitics_fails(tmp_path):
    folder = project(tmp_path, spef="missing_net.spef")
    refused(bench(folder), "slow2/X")


def test_garbled_spef_fails(tmp_path):
    folder = project(tmp_path)
    spef = folder / "build" / "block" / "6_final.spef"
    spef.write_text(spef.read_text().replace("*D_NET x2", "*D_NET x2 x2"))
    refused(bench(folder), "6_final.spef line", "syntax error")


def test_unclocked_register_fails(tmp_path):
    refused(bench(project(tmp_path, "unclocked.v", "unclocked.spef")), "check_setup")


def test_block_without_timing_path_fails(tmp_path):
    refused(bench(project(tmp_path, "no_path.v", "no_path.spef")), "no constrained path")


# the netlist that signoff extracts must be the one the Liberty was made from
def test_changed_cell_netlist_fails(tmp_path):
    folder = project(tmp_path)
    given = folder / "given.spice"
    given.write_text(given.read_text().replace("w=0.6u l=0.13u\nX1", "w=0.7u l=0.13u\nX1"))
    refused(bench(folder), "lm_saff_1: build/extracted/lm_saff_1.spice differs")


def test_cell_netlist_not_extracted_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "build" / "extracted" / "lm_mux2_1.spice").unlink()
    refused(bench(folder), "cannot read build/extracted/lm_mux2_1.spice")


@pytest.mark.parametrize("text", ["", "* no subcircuit\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n"])
def test_netlist_without_subcircuit_fails(tmp_path, text):
    folder = project(tmp_path)
    (folder / "given.spice").write_text(text)
    refused(bench(folder), "holds no subcircuit")


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PRBS_CLOCK_NS", "PDK_ROOT"])
def test_setting_not_given_fails(tmp_path, name):
    refused(bench(project(tmp_path), **{name: None}), f"{name} is not set")


# clock pulse width: a low pulse longer than half the period must fail, though setup and hold pass
def test_pulse_width_violation_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "lib").unlink()
    (folder / "lib").mkdir()
    for path in (ROOT / "lib").glob("*.lib"):
        text = path.read_text()
        if "tt_1p20V_25C" in path.name:
            # the low-pulse table of lm_saff_1 raised past the 0.5 ns low phase of the 1.0 ns clock
            cell = text.index("cell (lm_saff_1)")
            group = text.index("timing_type : min_pulse_width;", cell)
            start = text.index("fall_constraint", group)
            values = text.index("values (", start)
            end = text.index(");", values)
            text = text[:values] + 'values ("0.6, 0.6, 0.6");' + text[end + 2:]
        (folder / "lib" / path.name).write_text(text)
    refused(bench(folder), "violators", "(low)")


def test_pulse_width_within_the_low_phase_passes(tmp_path):
    done = bench(project(tmp_path))
    figures(done)
    assert re.search(r"^block_timing: least pulse width slack: \S+/CLK \((low|high)\)", done.stdout, re.M)
