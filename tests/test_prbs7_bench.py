"""prbs7 bench tests"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from leakmux import ROOT, lfsr, spice

sys.path.insert(0, str(ROOT / "benches" / "prbs7"))
import prbs7_bench as bench  # noqa: E402
import step_compare  # noqa: E402

VDD = 1.2
SETTING = bench.Setting("tt", VDD, 25, 1.0, "")


# levels and mismatches

def test_level_just_inside_and_past_each_rail_band():
    assert bench.level(0.12, VDD) == 0
    assert bench.level(0.1201, VDD) is None
    assert bench.level(1.08, VDD) == 1
    assert bench.level(1.0799, VDD) is None
    assert bench.level(-0.05, VDD) == 0


def test_a_level_between_the_rails_is_a_mismatch():
    assert bench.mismatches([0, 1, None, 1], [0, 1, 0, 0]) == [2, 3]
    assert bench.mismatches([None], [1]) == [0]
    assert bench.mismatches([1, 0], [1, 0]) == []


def test_mismatches_refuse_unequal_lengths():
    with pytest.raises(bench.BenchError, match="3 samples against 2 model bits"):
        bench.mismatches([0, 1, 1], [0, 1])


# repeat length

def test_repeat_length_of_the_model_sequence():
    bits = lfsr.prbs_bits(0b0000001, bench.CLOCKS)
    assert bench.repeat_length(bits) == 127


def test_repeat_length_needs_seven_bits_of_overlap():
    # 134 bits hold exactly 7 repeated bits, 133 only 6
    assert bench.repeat_length(lfsr.prbs_bits(0b1010101, 134)) == 127
    assert bench.repeat_length(lfsr.prbs_bits(0b1010101, 133)) == 0


def test_repeat_length_of_stuck_and_toggling_outputs():
    assert bench.repeat_length([1] * 20) == 1
    assert bench.repeat_length([1, 0] * 10) == 2
    assert bench.repeat_length([1, 0, 0] * 3 + [1]) == 3


def test_a_level_between_the_rails_breaks_a_repeat():
    bits = [1, 0] * 10
    bits[5] = None
    assert bench.repeat_length(bits) == 0


def test_worst_period_in_both_orders():
    assert bench.worst_period([127, 63]) == 63
    assert bench.worst_period([63, 127]) == 63
    # longer than the model counts too, where a least pick would pass
    assert bench.worst_period([127, 130]) == 130
    assert bench.worst_period([130, 127]) == 130
    # equally far: the shorter
    assert bench.worst_period([126, 128]) == 126
    assert bench.worst_period([128, 126]) == 126
    # no repeat at all is the farthest
    assert bench.worst_period([127, 0, 126]) == 0
    assert bench.worst_period([127, 127, 127]) == 127


def test_worst_period_of_nothing_fails():
    with pytest.raises(bench.BenchError, match="no periods"):
        bench.worst_period([])


# waveforms

def write(path, text):
    path.write_text(text)
    return path


HEADER = " time  v(clk)  v(q1)\n"


def test_waveform_is_read_and_sampled(tmp_path):
    path = write(tmp_path / "waves.txt", HEADER + " 0 0 0\n 1e-9 1.2 0.6\n 2e-9 0 1.2\n")
    waves = bench.read_waves(path, ["clk", "q1"])
    assert bench.sample(waves, "q1", 1.5) == pytest.approx(0.9)
    assert bench.sample(waves, "clk", 1.0) == pytest.approx(1.2)
    assert bench.sample(waves, "q1", 0.0) == 0


def test_sample_just_past_the_waveform_fails(tmp_path):
    waves = bench.read_waves(write(tmp_path / "waves.txt", HEADER + " 0 0 0\n 1e-9 1 1\n 2e-9 0 1\n"),
                             ["clk", "q1"])
    assert bench.sample(waves, "q1", 2.0) == 1
    with pytest.raises(bench.BenchError, match="no value at 2.0010 ns"):
        bench.sample(waves, "q1", 2.001)


def test_run_that_stops_early_fails(tmp_path):
    waves = bench.read_waves(write(tmp_path / "waves.txt", HEADER + " 0 0 0\n 1e-9 1 1\n 2e-9 0 1\n"),
                             ["clk", "q1"])
    bench.check_span(waves, 2.0)
    with pytest.raises(bench.BenchError, match="ends at 2.0000 ns, before its stop at 2.0100 ns"):
        bench.check_span(waves, 2.01)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="waveform missing"):
        bench.read_waves(tmp_path / "waves.txt", ["clk"])


@pytest.mark.parametrize("text, message", [
    (HEADER + " 0 0 0\n 1e-9 1.2 x\n 2e-9 0 1\n", "unreadable value"),
    (HEADER + " 0 0 0\n 1e-9 1.2\n 2e-9 0 1\n", "2 values under 3 names"),
    (HEADER + " 0 0 0\n 1e-9 nan 1\n 2e-9 0 1\n", "not finite"),
    (HEADER + " 0 0 0\n 2e-9 1 1\n 1e-9 0 1\n", "time runs backwards"),
    (" v(clk) time v(q1)\n 0 0 0\n 1 1 1\n 2 0 1\n", "first column is not time"),
    (" time v(clk)\n 0 0\n 1e-9 1\n 2e-9 0\n", "no column for q1"),
    (HEADER + " 0 0 0\n", "1 points"),
    ("", "0 points"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_waves(write(tmp_path / "waves.txt", text), ["clk", "q1"])


def test_ngspice_errors_fail_and_warnings_pass():
    bench.check_output("Note: Starting source stepping\nWarning: Dynamic gmin stepping failed\n", "run")
    for text in ("Error: unknown subckt: xblock\n", "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
                 "tran simulation(s) aborted\n", "  ERROR: no such vector v(q9)\n"):
        with pytest.raises(bench.BenchError, match="ngspice error"):
            bench.check_output("Circuit: deck\n" + text, "run")


# ports

def test_connections_follow_the_port_order():
    ports = list(reversed(bench.PORTS))
    nodes = bench.connections(ports).split()
    assert nodes[0] == "vss" and nodes[-1] == "clk"
    assert bench.connections(list(bench.PORTS)).split()[2:4] == ["seed1", "seed2"]


@pytest.mark.parametrize("change, message", [
    (lambda ports: [port for port in ports if port != "q3"], "missing q3"),
    (lambda ports: ports + ["net17"], "unknown net17"),
    (lambda ports: ports + ["VDD"], "repeated VDD"),
    (lambda ports: [port if port != "seed[4]" else "seed4" for port in ports], "missing seed\\[4\\]; unknown seed4"),
])
def test_connections_refuse_other_ports(change, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.connections(change(list(bench.PORTS)))


def test_subckt_ports_with_continuation(tmp_path):
    path = write(tmp_path / "block.spice", "* block\n.subckt prbs7 clk load\n+ out_p VDD\n+ VSS\nX0 a b c d sg13_lv_nmos\n"
                                           ".ends prbs7\n")
    assert bench.subckt_ports(path) == ["clk", "load", "out_p", "VDD", "VSS"]


def test_subckt_ports_of_a_wrong_netlist_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="extracted netlist missing"):
        bench.subckt_ports(tmp_path / "none.spice")
    with pytest.raises(bench.BenchError, match="has no .subckt prbs7"):
        bench.subckt_ports(write(tmp_path / "other.spice", ".subckt prbs7_flat clk\n.ends\n"))


# netlist pruning

def test_spice_numbers():
    assert bench.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert bench.spice_number("89.99999f") == pytest.approx(9e-14)
    assert bench.spice_number("0.37347n") == pytest.approx(3.7347e-10)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("1.2e-3") == pytest.approx(1.2e-3)
    assert bench.spice_number("0") == 0
    with pytest.raises(bench.BenchError, match="unreadable SPICE value 'f1'"):
        bench.spice_number("f1")


NETLIST = """.subckt prbs7 clk q1 VDD VSS
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.37347n ps=1.70727m w=1u l=1u pre_layout=0
+ m=1
X1 q1 clk VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X2 VDD clk VDD VDD sg13_lv_pmos w=0.3u l=0.13u pre_layout=0
C0 VDD VSS 2.1f
C1 q1 clk 0
C2 q1 VSS 0.00341f
C3 clk VDD 0.5f
.ends prbs7
"""


def test_prune_keeps_every_element_a_signal_touches():
    text, counts = bench.prune(NETLIST)
    assert counts == (1, 1, 1)
    kept = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    assert kept == ["X1", "X2", "C2", "C3"]
    assert "+ m=1" not in text and text.rstrip().endswith(".ends prbs7")


def test_prune_refuses_a_garbled_capacitor():
    with pytest.raises(bench.BenchError, match="unreadable SPICE value 'x1f'"):
        bench.prune(NETLIST.replace("0.00341f", "x1f"))
    with pytest.raises(bench.BenchError, match="capacitor line without a value"):
        bench.prune(NETLIST.replace("C3 clk VDD 0.5f", "C3 clk VDD"))


# the cells signoff extracted, inside the block

CELL = """* lm_demo_1, extracted by Magic
.subckt lm_demo_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.12u l=0.13u pre_layout=0
.ends
"""

BLOCK = """.subckt prbs7 a b VDD VSS
X0 n1 a VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X1 n1 a VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X2 b n1 VSS VSS sg13_lv_nmos w=740n l=130n pre_layout=0
X3 b n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X4 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u pre_layout=0
.ends prbs7
"""

VERILOG = """module prbs7 (a, b);
 lm_demo_1 first (.A(a),
    .Y(n1));
 lm_demo_1 second (.A(n1), .Y(b));
 sg13g2_decap_4 fill (.VDD(VDD));
endmodule
"""


def test_devices_by_model_and_size():
    found = bench.devices(BLOCK)
    assert found[("sg13_lv_nmos", 740, 130)] == 2
    assert found[("sg13_lv_pmos", 1000, 1000)] == 1
    with pytest.raises(bench.BenchError, match="without w or l"):
        bench.devices("X0 a b c d sg13_lv_nmos l=0.13u\n")


def test_instances_in_a_routed_netlist():
    assert bench.instances(VERILOG, "lm_demo_1") == 2
    assert bench.instances(VERILOG, "lm_demo") == 0


def test_block_holds_each_instance_of_the_cell(tmp_path):
    cells = write(tmp_path / "cells.spice", CELL)
    verilog = write(tmp_path / "6_final.v", VERILOG)
    assert bench.check_cells(BLOCK, cells, verilog) == ["2 lm_demo_1"]


def test_block_with_one_instance_too_few_fails(tmp_path):
    cells = write(tmp_path / "cells.spice", CELL)
    verilog = write(tmp_path / "6_final.v", VERILOG.replace("endmodule", "lm_demo_1 third (.A(b));\nendmodule"))
    with pytest.raises(bench.BenchError, match="lacks devices of its 3 instances of lm_demo_1"):
        bench.check_cells(BLOCK, cells, verilog)


def test_block_routed_with_another_layout_fails(tmp_path):
    # one finger 5 nm wider than the block's
    cells = write(tmp_path / "cells.spice", CELL.replace("w=0.74u", "w=0.745u"))
    verilog = write(tmp_path / "6_final.v", VERILOG)
    with pytest.raises(bench.BenchError, match="sg13_lv_nmos w=745 nm l=130 nm: 0 of 2"):
        bench.check_cells(BLOCK, cells, verilog)


def test_cell_check_fails_on_missing_inputs(tmp_path):
    cells = write(tmp_path / "cells.spice", CELL)
    verilog = write(tmp_path / "6_final.v", VERILOG)
    with pytest.raises(bench.BenchError, match="cell netlist missing"):
        bench.check_cells(BLOCK, tmp_path / "none.spice", verilog)
    with pytest.raises(bench.BenchError, match="routed netlist missing"):
        bench.check_cells(BLOCK, cells, tmp_path / "none.v")
    with pytest.raises(bench.BenchError, match="has no instance"):
        bench.check_cells(BLOCK, cells, write(tmp_path / "other.v", "module prbs7;\nendmodule\n"))
    with pytest.raises(bench.BenchError, match="has no .subckt"):
        bench.check_cells(BLOCK, write(tmp_path / "empty.spice", "* nothing\n"), verilog)


# corner

def test_corner_from_the_locked_limits():
    conditions = bench.setting("ss", {"SIGNOFF_PRBS_CLOCK_NS": "1.6", "SIGNOFF_VDD": "1.08"})
    assert (conditions.vdd, conditions.temp, conditions.period) == (1.08, 125, 1.6)
    assert ".lib" in conditions.header and "mos_ss" in conditions.header


def test_corner_that_differs_from_the_locked_one_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="SIGNOFF_PRBS_CLOCK_NS is 1.7"):
        bench.setting("ss", {"SIGNOFF_PRBS_CLOCK_NS": "1.7"})
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.setting("tt", {"SIGNOFF_VDD": "1.2 V"})
    with pytest.raises(bench.BenchError, match="corner header missing"):
        bench.setting("tt", {"SIGNOFF_HEADER": str(tmp_path / "header.spice")})
    with pytest.raises(bench.BenchError, match="no corner ff"):
        bench.setting("ff", {})


# timeline and comparison

def test_samples_fall_before_each_rise_and_inside_the_run():
    for period in (1.0, 1.6):
        for index in range(1, bench.CLOCKS + 2):
            assert bench.edge_time(index - 1, period) + period / 2 < bench.sample_time(index, period)
            assert bench.sample_time(index, period) < bench.edge_time(index, period) - bench.EDGE / 2
        assert bench.sample_time(bench.CLOCKS + 1, period) < bench.stop_time(bench.CLOCKS, period)


def model_waves(seed, clocks, latency=1, flip=None):
    """Rail levels at every sample point, as the block should show them"""
    period = SETTING.period
    states = lfsr.states(seed, clocks + 2)
    times = [0.0]
    columns = {name: [0.0] for name in bench.SAVED}
    for index in range(1, clocks + 2):
        times.append(bench.sample_time(index, period) * 1e-9)
        state = states[index - 1]
        for name in bench.REGISTER:
            bit = lfsr.stage(state, int(name[1:]))
            if flip == (index - 1, name):
                bit = 1 - bit
            columns[name].append(bit * VDD)
        out = lfsr.stage(states[max(index - 1 - latency, 0)], 7)
        columns["out_p"].append(out * VDD)
        columns["out_n"].append((1 - out) * VDD)
        columns["clk"].append(0.0)
    return bench.Waves(Path("model"), times, columns)


def test_judge_passes_the_model_itself():
    found, register_bits, output_bits, period = bench.judge(model_waves(0b1111111, 137), 0b1111111, SETTING)
    assert found == [] and period == 127
    assert register_bits == 7 * 138 and output_bits == 2 * 137


def test_judge_reads_out_n():
    stuck = model_waves(0b1010101, 137)
    stuck.columns["out_n"] = [0.0] + [0.5 * VDD] * (len(stuck.times) - 1)
    found, _, _, _ = bench.judge(stuck, 0b1010101, SETTING)
    assert len(found) == 137 and {name for _, name, _, _ in found} == {"out_n"}

    same = model_waves(0b1010101, 137)
    same.columns["out_n"] = list(same.columns["out_p"])
    found, _, _, _ = bench.judge(same, 0b1010101, SETTING)
    assert len(found) == 137 and {name for _, name, _, _ in found} == {"out_n"}


def test_judge_counts_one_flipped_register_bit():
    found, _, _, period = bench.judge(model_waves(0b0000001, 137, flip=(40, "q4")), 0b0000001, SETTING)
    assert [(clock, net) for clock, net, _, _ in found] == [(40, "q4")]
    assert period == 127


def test_judge_refuses_out_p_without_its_latency():
    found, _, _, _ = bench.judge(model_waves(0b1010101, 137, latency=0), 0b1010101, SETTING)
    assert found and {net for _, net, _, _ in found} == {"out_p", "out_n"}


def test_judge_refuses_a_clock_high_at_a_sample():
    waves = model_waves(0b1010101, 20)
    waves.columns["clk"][7] = VDD
    with pytest.raises(bench.BenchError, match="clk is 1.200 V at the sample before edge 7"):
        bench.judge(waves, 0b1010101, SETTING, clocks=20)


def test_deck_has_the_timeline_and_seed():
    text = bench.deck(SETTING, 0b0000101, "/tmp/block.spice", "clk load", clocks=137)
    assert "pulse(0 1.2 0.975n 0.05n 0.05n 0.45n 1n)" in text
    assert "pwl(0 1.2 1.475n 1.2 1.525n 0)" in text
    assert "vseed1 seed1 0 1.2" in text and "vseed2 seed2 0 0" in text and "vseed3 seed3 0 1.2" in text
    assert ".tran 0.05n 138.975n 0 0.05n" in text


# step comparison

def test_crossings_of_a_ramp_and_a_touch(tmp_path):
    waves = bench.Waves(Path("w"), [0, 1e-9, 2e-9, 3e-9, 4e-9], {"q1": [0, 1.2, 0.6, 0.6, 0]})
    assert step_compare.crossings(waves, "q1", 0.6) == pytest.approx([0.5, 3.0])


def test_crossing_counts_must_agree():
    assert step_compare.compare_crossings([1.0, 2.0], [1.002, 1.9], "q1") == pytest.approx(0.1)
    with pytest.raises(bench.BenchError, match="q1 crosses half VDD 2 times at the coarse step and 3 times"):
        step_compare.compare_crossings([1.0, 2.0], [1.0, 2.0, 3.0], "q1")


# extraction script on a small placement of built cells

def small_block(path, labels):
    library = gdstk.Library("small", unit=1e-6, precision=1e-9)
    cells = {}
    for name in ("lm_mux2_1", "lm_saff_1"):
        for cell in gdstk.read_gds(ROOT / "build" / "gds" / f"{name}.gds").cells:
            if cell.name not in cells:
                cells[cell.name] = cell
                library.add(cell)
    top = gdstk.Cell("prbs7")
    top.add(gdstk.Reference(cells["lm_mux2_1"], (0, 0)), gdstk.Reference(cells["lm_saff_1"], (5.76, 0)))

    # mux X to flip-flop D on Metal2
    for x in (4.8, 6.72):
        top.add(gdstk.rectangle((x - 0.095, 2.405), (x + 0.095, 2.595), layer=19))
    top.add(gdstk.rectangle((4.655, 2.4), (6.865, 2.6), layer=10))
    for text, x, y, layer in labels:
        top.add(gdstk.Label(text, (x, y), layer=layer, texttype=25))
    library.add(top)
    library.write_gds(path)
    return path


LABELS = [("d1", 5.5, 2.5, 10), ("q1", 19.0, 3.18, 8), ("clk", 10.5, 2.5, 8), ("sel", 3.3, 2.5, 8),
          ("VDD", 2.0, 3.78, 8), ("VSS", 2.0, 0.0, 8)]


def run_extract(tmp_path, gds, nets):
    environment = dict(os.environ, PRBS7_GDS=str(gds), PRBS7_NETLIST=str(tmp_path / "block.spice"),
                       PRBS7_WORK=str(tmp_path / "work"), PRBS7_NETS=nets)
    rcfile = spice.kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(bench.EXTRACT_SCRIPT)],
                          cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=120)


def test_extraction_of_a_small_placement(tmp_path):
    run = run_extract(tmp_path, small_block(tmp_path / "small.gds", LABELS), "q1 clk d1 VDD VSS")
    print(run.stdout[-2000:], run.stderr[-2000:])
    assert run.returncode == 0
    text = (tmp_path / "block.spice").read_text()
    ports = bench.subckt_ports(tmp_path / "block.spice")
    assert sorted(ports) == sorted(["d1", "q1", "clk", "sel", "VDD", "VSS"])
    devices = [line for line in text.splitlines() if line.startswith("X")]
    # lm_mux2_1 extracts as 12 devices, lm_saff_1 as 27 (26 with the foot in two fingers)
    assert len(devices) == 12 + 27
    assert all(line.endswith(" pre_layout=0") and " sg13_lv_" in line for line in devices)
    # the Metal2 wire joins the mux output to the flip-flop's D, and has capacitance
    assert any(line.startswith("X") and " d1 " in line and " sg13_lv_nmos " in line for line in devices)
    assert any(line.startswith("C") and " d1 " in f" {line} " for line in text.splitlines())
    assert text.rstrip().endswith(".ends prbs7")


def test_extraction_fails_on_a_missing_label(tmp_path):
    labels = [label for label in LABELS if label[0] != "q1"]
    run = run_extract(tmp_path, small_block(tmp_path / "small.gds", labels), "q1 clk d1 VDD VSS")
    assert run.returncode == 1
    assert "not labelled in the top cell" in run.stderr and "q1" in run.stderr
    assert not (tmp_path / "block.spice").exists()


def test_extraction_fails_on_a_missing_gds(tmp_path):
    run = run_extract(tmp_path, tmp_path / "none.gds", "q1")
    assert run.returncode == 1 and "routed GDS missing" in run.stderr


def test_extraction_gives_the_same_netlist_twice(tmp_path):
    gds = small_block(tmp_path / "small.gds", LABELS)
    texts = []
    for attempt in ("first", "second"):
        folder = tmp_path / attempt
        folder.mkdir()
        assert run_extract(folder, gds, "q1").returncode == 0
        texts.append((folder / "block.spice").read_text())
    assert texts[0] == texts[1]
    capacitors = [line.split()[1:3] for line in texts[0].splitlines() if line.startswith("C")]
    assert capacitors == sorted(capacitors) and all(first <= second for first, second in capacitors)
