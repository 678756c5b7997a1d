"""Generator geometry and input checks"""

import os
import re
from pathlib import Path

import pytest

from leakmux import ROOT, cli, rules as rule_table
from leakmux.layout import draw, lef, place, route
from leakmux.netlist import NetlistError, read_cdl

CASES = ROOT / "tests" / "cases" / "generator"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


def widestep_call():
    """lm_widestep_1 is lm_mux2_1 with one device widened, so it takes the same sticks"""
    return cli.generator_call("lm_mux2_1")


def activ_height_at(layout, x, row, geo):
    """Height of the row's Activ under the line x, from the drawn rectangles"""
    spans = []
    for shape in layout.shapes:
        if shape.layer != "Activ" or shape.tag != row:
            continue
        if shape.x0 - 1e-9 <= x <= shape.x1 + 1e-9:
            spans.append((shape.y0, shape.y1))
    assert spans, f"no {row} Activ at x = {x}"
    return round(max(y1 for _, y1 in spans) - min(y0 for y0, _ in spans), 4)


def gate_positions(layout):
    return sorted((s.x0 + s.x1) / 2 for s in layout.shapes if s.layer == "GatPoly" and s.tag == "gate")


@pytest.mark.parametrize("cell", ["lm_mux2_1", "lm_einvn_1", "lm_widestep_1"])
def test_every_gate_sits_on_its_own_width(rules, cell):
    if cell == "lm_widestep_1":
        netlist = read_cdl(CASES / f"{cell}.cdl", cell)
        call = widestep_call()
        layout = draw.generate(rules, netlist, order=call["order"], nets=call["nets"],
                               widen=0, pin_lengths=tuple(call["pin_lengths"]))
    else:
        netlist = read_cdl(ROOT / "cells" / f"{cell}.cdl", cell)
        layout = cli.layout_of(cell, rules)
    geo = draw.geometry(rules)
    placement = layout.placement
    checked = 0
    positions = sorted({round((s.x0 + s.x1) / 2, 4) for s in layout.shapes if s.layer == "GatPoly" and s.tag == "gate"})
    slots = sorted(slot for slot in range(1, placement.slots, 2)
                   if ("N", slot) in placement.gates or ("P", slot) in placement.gates)
    assert len(positions) == len(slots), "one gate line a gate slot"
    for x_gate, slot in zip(positions, slots):
        for row in ("N", "P"):
            device = placement.gates.get((row, slot))
            if device is None:
                continue
            height = activ_height_at(layout, x_gate, row, geo)
            print(f"{cell} {device.name} at x = {x_gate:.3f}: Activ {height} um, w = {device.width} um")
            assert height == pytest.approx(device.width, abs=1e-6)
            checked += 1
    assert checked == len(netlist.devices)


def test_gate_lines_keep_slot_order(rules):
    layout = cli.layout_of("lm_mux2_1", rules)
    positions = gate_positions(layout)
    assert positions == sorted(positions)
    assert all(b - a >= rules.Gat.a + rules.Gat.b - 1e-9 for a, b in zip(positions, positions[1:]))


def test_compaction_never_moves_a_slot_left_of_the_one_before(rules):
    netlist = read_cdl(CASES / "lm_widestep_1.cdl", "lm_widestep_1")
    call = widestep_call()
    geo = draw.geometry(rules)
    placement = place.from_sticks(netlist, call["order"])
    grid, items, rails, pins = draw.terminals(netlist, placement, geo)
    routing = route.route(netlist.name, grid, items, pins, rails, call["nets"], pin_length=2)
    shapes = draw.slot_shapes(rules, netlist, placement, routing, geo)
    x, right = draw.compact(rules, shapes, routing, geo)
    print("slot positions", x)
    assert all(b >= a for a, b in zip(x, x[1:]))
    assert right >= x[-1]


def test_width_off_the_grid_is_refused(rules):
    netlist = read_cdl(CASES / "lm_offgrid_1.cdl", "lm_offgrid_1")
    with pytest.raises(draw.LayoutError, match=r"MN0 has w=0\.7425, off the 0\.005 um grid"):
        draw.generate(rules, netlist)


def test_port_without_direction_is_refused():
    with pytest.raises(NetlistError, match=r"lm_noinfo_1\.cdl: port A has no direction"):
        read_cdl(CASES / "lm_noinfo_1.cdl")


def test_sizes_in_metres_read_as_um():
    cell = read_cdl(CASES / "lm_metres_1.cdl")
    sizes = {d.name: (d.width, d.length) for d in cell.devices}
    assert sizes["MN0"] == pytest.approx((0.40, 0.13))
    assert sizes["MP0"] == pytest.approx((1.12, 0.13))


def test_lef_rectangles_are_ordered(rules, tmp_path):
    layout = cli.layout_of("lm_mux2_1", rules)
    path = tmp_path / "lm_mux2_1.lef"
    lef.write_lef(rules, layout, path)
    rects = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", path.read_text())
    assert rects
    for x0, y0, x1, y1 in rects:
        assert float(x0) < float(x1) and float(y0) < float(y1), (x0, y0, x1, y1)


def lef_size(text, macro):
    match = re.search(rf"MACRO {macro}\b.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)
    assert match, f"no SIZE for {macro}"
    return float(match.group(1)) * float(match.group(2))


# Area beside the kit neighbour, from the cell boundaries in the two LEFs. The sign-off stretch
# row measures the bounding box of every layer, so this stands in for it.
@pytest.mark.parametrize("cell, kit", [
    pytest.param("lm_mux2_1", "sg13g2_mux2_1", marks=pytest.mark.miss("lm_mux2_1 is 11 sites against 10")),
    ("lm_einvn_1", "sg13g2_einvn_2"),
])
def test_area_within_kit_neighbour(cell, kit):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    kit_area = lef_size((Path(pdk) / KIT_LEF).read_text(), kit)
    area = lef_size((ROOT / "lef" / f"{cell}.lef").read_text(), cell)
    print(f"{cell}: {area:.4f} um2, {kit}: {kit_area:.4f} um2")
    assert area <= kit_area + 1e-6


@pytest.mark.parametrize("cell", ["lm_mux2_1", "lm_einvn_1"])
def test_every_pin_holds_two_via1_landings(rules, cell):
    layout = cli.layout_of(cell, rules)
    half_x = rules.V1.a / 2 + rules.V1.c1
    half_y = rules.V1.a / 2 + rules.V1.c
    pitch = rules.template["m2_pitch"]
    geo = draw.geometry(rules)
    netlist = read_cdl(ROOT / "cells" / f"{cell}.cdl", cell)
    assert sorted(layout.pins) == sorted(netlist.signal_ports)
    for net, bar in layout.pins.items():
        y = (bar.y0 + bar.y1) / 2
        assert any(abs(y - track) < 1e-6 for track in geo["tracks"]), f"{net} bar off the legal tracks"
        assert bar.y1 - bar.y0 >= 2 * half_y - 1e-9
        landings = [k * pitch for k in range(1, int(layout.width / pitch))
                    if bar.x0 - 1e-9 <= k * pitch - half_x and k * pitch + half_x <= bar.x1 + 1e-9]
        print(f"{cell} {net}: bar {bar.x0:.3f} to {bar.x1:.3f} at y = {y:.2f}, landings {landings}")
        assert len(landings) >= 2
