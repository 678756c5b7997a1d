"""Liberty figures against independent ngspice runs"""

import functools
import math
from pathlib import Path

import pytest

from leakmux import ROOT, liberty, spice

CELL = "lm_einvn_1"
PORTS = "A TE_B Z VDD VSS"
RUNS = ROOT / "build" / "test_crosscheck"

# corner: Liberty file, supply, temperature, model section of cornerMOSlv.lib
CORNERS = {
    "tt": ("leakmux_tt_1p20V_25C.lib", 1.20, 25, "mos_tt"),
    "ss": ("leakmux_ss_1p08V_125C.lib", 1.08, 125, "mos_ss"),
}

# a delay point with rise and fall far apart, and an energy point at a small load, which settles well
# inside its window
DELAY_SLEW, DELAY_LOAD = 0.0966, 0.18
ENERGY_SLEW, ENERGY_LOAD = 0.0966, 0.0234

# A rises at 1 ns and falls at 7 ns (50 % points); 6 ns lets 0.18 pF settle before the next edge
RISE_AT, FALL_AT, STOP = 1.0, 7.0, 13.0


def read_liberty(path):
    """The Liberty at path, or a test failure naming the command that builds it"""
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"Liberty missing: {path}; build it with "
                    "`PYTHONPATH=src build/venv/bin/python -m leakmux.char`", pytrace=False)
    return liberty.read(path)


@functools.cache
def einvn(corner):
    """The cell group of lm_einvn_1 in the built Liberty of the corner, its header checked"""
    name, vdd, temp, _ = CORNERS[corner]
    library = read_liberty(ROOT / "build" / "lib" / name)
    assert float(library.attrs["nom_voltage"]) == vdd
    assert float(library.attrs["nom_temperature"]) == temp
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert float(library.attrs[key]) == 50, key
    for key in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
        assert float(library.attrs[key]) == 20, key
    for key in ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        assert float(library.attrs[key]) == 80, key
    return liberty.cell(library, CELL)


def pin(cell_group, name):
    found = cell_group.find("pin", name)
    assert found is not None, f"{CELL}: no pin {name} in the Liberty"
    return found


def group_of(pin_group, kind, related, timing_type=None):
    """The timing or internal_power group of a pin for one related pin"""
    found = [group for group in pin_group.all(kind) if group.attrs.get("related_pin") == related
             and (timing_type is None or group.attrs.get("timing_type") == timing_type)]
    assert len(found) == 1, f"{CELL}/{pin_group.name}: {len(found)} {kind} groups from {related}"
    return found[0]


def entry(group, table_name, slew, load):
    """One grid value of a table, the slew and load found exactly in its indices"""
    table = group.find(table_name)
    assert table is not None, f"{CELL}: no {table_name}"
    data = liberty.table(table, table_name)
    i = next((n for n, value in enumerate(data.index_1) if math.isclose(value, slew)), None)
    j = next((n for n, value in enumerate(data.index_2) if math.isclose(value, load)), None)
    assert i is not None and j is not None, f"{table_name}: no grid point at {slew} ns, {load} pF"
    return data.values[i][j]


# independent runs

def header(corner):
    """The deck's title, models and cell, written here rather than taken from the characteriser"""
    _, vdd, temp, section = CORNERS[corner]
    models = spice.kit_file("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    subckt_text, ports = spice.extracted(CELL)
    assert " ".join(ports) == PORTS, f"{CELL} ports changed: {ports}"
    return [f"* {CELL} cross-check at {corner}", f".lib {models} {section}", f".temp {temp}", subckt_text.rstrip(),
            f"xcell a te_b z vdd 0 {CELL}", f"vsupply vdd 0 {vdd}"]


def run(name, lines):
    runner = spice.Runner(RUNS)
    text = runner.run(name, "\n".join(lines + [".end", ""]))
    print(f"{name}: ngspice {runner.cpu:.2f} CPU-s")
    return text, RUNS / name


def read_waves(path):
    """Columns of a wrdata file written with one time scale and vector names"""
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if row.strip():
            for name, value in zip(names, row.split()):
                columns[name].append(float(value))
    return columns


def crossing(times, values, level, rising, after):
    """Time at which values first cross level in the given direction after a time, interpolated"""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after} ns")


def edge_run(corner, slew, load, name):
    """A up then down with straight ramps of the given 20-80 slew, Z into the load; waveforms in ns"""
    _, vdd, _, _ = CORNERS[corner]
    ramp = slew / 0.6
    source = (f"va a 0 pwl(0 0 {RISE_AT - ramp / 2:.6g}n 0 {RISE_AT + ramp / 2:.6g}n {vdd} "
              f"{FALL_AT - ramp / 2:.6g}n {vdd} {FALL_AT + ramp / 2:.6g}n 0)")
    lines = header(corner) + [
        "vte te_b 0 0", source, f"cz z 0 {load}p",
        # trapezoidal steps of at most 2 ps, and the waveform written out rather than measured in ngspice
        ".options reltol=1e-4",
        f".tran 1p {STOP}n 0 2p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata waves.txt v(a) v(z) i(vsupply)", ".endc"]
    _, folder = run(name, lines)
    waves = read_waves(folder / "waves.txt")
    return [t * 1e9 for t in waves["time"]], waves["v(a)"], waves["v(z)"], waves["i(vsupply)"]


# delay and slew

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_einvn_a_to_z_delay_and_slew(corner):
    _, vdd, _, _ = CORNERS[corner]
    timing = group_of(pin(einvn(corner), "Z"), "timing", "A", "combinational")
    table = {name: entry(timing, name, DELAY_SLEW, DELAY_LOAD)
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

    times, a, z, _ = edge_run(corner, DELAY_SLEW, DELAY_LOAD, f"delay_{corner}")
    middle, low, high = vdd * 0.5, vdd * 0.2, vdd * 0.8
    a_up, a_down = crossing(times, a, middle, True, 0), crossing(times, a, middle, False, RISE_AT)
    assert a_up == pytest.approx(RISE_AT, abs=1e-3) and a_down == pytest.approx(FALL_AT, abs=1e-3)
    own = {
        # the inverter's Z falls after A rises and rises after A falls
        "cell_fall": crossing(times, z, middle, False, 0) - a_up,
        "cell_rise": crossing(times, z, middle, True, RISE_AT + 0.5) - a_down,
        "fall_transition": crossing(times, z, low, False, 0) - crossing(times, z, high, False, 0),
        "rise_transition": crossing(times, z, high, True, RISE_AT + 0.5) - crossing(times, z, low, True, RISE_AT + 0.5),
    }
    for name in table:
        print(f"{corner} {name} at {DELAY_SLEW} ns, {DELAY_LOAD} pF: Liberty {table[name]:.4f} ns, "
              f"own run {own[name]:.4f} ns")

    # 2 %: the runs differ only in step, integration and how the crossings are read. Rise and fall lie
    # more than three tolerances apart, so a swapped edge fails, and a factor of 2 fails by far.
    tolerance = 0.02
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert abs(own[rise] - own[fall]) > 3 * tolerance * max(own[rise], own[fall])
    for name in table:
        assert table[name] == pytest.approx(own[name], rel=tolerance), name


# pin capacitance

BIASES = 8


def test_einvn_z_capacitance_with_the_driver_off():
    """Z's charge over its swing against the mean of small-signal capacitances over the swing"""
    _, vdd, _, _ = CORNERS["tt"]
    z = pin(einvn("tt"), "Z")
    assert z.attrs.get("three_state") == "TE_B"
    figures = {name: float(z.attrs[name]) for name in ("capacitance", "rise_capacitance", "fall_capacitance")}

    # TE_B high turns the driver off; A low; Z biased at each point of the swing in turn
    biases = [vdd * k / BIASES for k in range(BIASES + 1)]
    lines = header("tt") + ["va a 0 0", f"vte te_b 0 {vdd}", "vz z 0 dc 0 ac 1", ".control"]
    for k, bias in enumerate(biases):
        lines += [f"alter vz dc = {bias:.6g}", "ac lin 1 1e6 1e6",
                  f"let c{k} = imag(-i(vz)) / (2 * pi * 1e6)", f"print c{k}"]
    lines.append(".endc")
    text, _ = run("z_capacitance", lines)
    names = [f"c{k}" for k in range(len(biases))]
    values = spice.read_values(text, names, f"{CELL} Z capacitance")
    farads = [values[name] for name in names]
    assert all(value > 0 for value in farads), farads
    assert max(farads) > min(farads), "the bias did not change; the sweep did not run"

    # charge over swing is the mean of C(V) over the swing: Simpson's rule over the biases
    weights = [1] + [4 if k % 2 else 2 for k in range(1, BIASES)] + [1]
    mean = sum(w * c for w, c in zip(weights, farads)) / (3 * BIASES) * 1e12
    print(f"Z capacitance from {min(farads) * 1e15:.3f} to {max(farads) * 1e15:.3f} fF over the swing, "
          f"mean {mean * 1e3:.4f} fF; Liberty " + ", ".join(f"{k} {v * 1e3:.4f} fF" for k, v in figures.items()))
    # 3 %: the small-signal C(V) and the charge of a ramp differ only by what moves inside the cell
    for name, value in figures.items():
        assert value == pytest.approx(mean, rel=0.03), name


# energy

def test_einvn_a_internal_energy():
    """internal_power of Z from A against the supply charge of an own run, integrated here"""
    _, vdd, _, _ = CORNERS["tt"]
    power = group_of(pin(einvn("tt"), "Z"), "internal_power", "A")
    table = {edge: entry(power, f"{edge}_power", ENERGY_SLEW, ENERGY_LOAD) for edge in ("rise", "fall")}

    times, _, z, current = edge_run("tt", ENERGY_SLEW, ENERGY_LOAD, "energy_tt")
    ramp = ENERGY_SLEW / 0.6
    first = RISE_AT - ramp / 2 - 0.05

    # take leakage from the operating point that the run starts from, before the first edge. The
    # states of A differ by under 0.1 nA, which is under 1e-6 pJ over a window.
    quiet = [-current[k] for k in range(len(times)) if 0.1 <= times[k] <= first]
    leak = sum(quiet) / len(quiet)
    assert 0 < leak < 1e-9, f"{leak} A before the first edge is no leakage"

    edges = {"fall": (first, FALL_AT - ramp / 2 - 0.05), "rise": (FALL_AT - ramp / 2 - 0.05, STOP)}
    own = {}
    for edge, (start, end) in edges.items():
        # trapezoids of the supply current over the edge's window
        supplied = 0.0
        for k in range(1, len(times)):
            if times[k - 1] >= start and times[k] <= end:
                supplied += -(current[k] + current[k - 1]) / 2 * (times[k] - times[k - 1]) * 1e-9
        joules = vdd * (supplied - leak * (end - start) * 1e-9)
        settled = z[next(k for k in range(len(times)) if times[k] >= end) - 1]
        assert abs(settled - (vdd if edge == "rise" else 0)) < 1e-3 * vdd, f"Z not settled at {end} ns"
        if edge == "rise":
            # the supply charges the load too
            joules -= ENERGY_LOAD * 1e-12 * vdd ** 2
        own[edge] = joules * 1e12
        print(f"{edge}_power at {ENERGY_SLEW} ns, {ENERGY_LOAD} pF: Liberty {table[edge]:.5f} pJ, "
              f"own run {own[edge]:.5f} pJ")

    # the sum within 5 %, so a factor of 2 or a load C.VDD2 left in (2.4 times the sum) fails. The fall
    # carries a slow tail of the internal nodes that makes it depend on where its window ends, so each
    # edge is held within 10 % of the sum, far less than the gap between rise and fall.
    total = own["rise"] + own["fall"]
    print(f"rise + fall: Liberty {table['rise'] + table['fall']:.5f} pJ, own run {total:.5f} pJ "
          f"(load C.VDD2 {ENERGY_LOAD * vdd ** 2:.5f} pJ, leakage {leak * 1e12:.1f} pA)")
    assert table["rise"] + table["fall"] == pytest.approx(total, rel=0.05)
    assert abs(own["rise"] - own["fall"]) > 0.5 * total
    for edge in own:
        assert table[edge] == pytest.approx(own[edge], abs=0.1 * total), edge


# missing input

def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"Liberty missing: .*none\.lib; build it with"):
        read_liberty(tmp_path / "none.lib")
