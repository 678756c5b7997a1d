"""Generator geometry and input checks"""

import math
import os
import re
import time
from pathlib import Path

import gdstk
import networkx as nx
import pytest

from leakmux import ROOT, cli
from leakmux.layout import draw, lef, place, route
from leakmux.layout.primitives import Shape
from leakmux.netlist import NetlistError, read_cdl

CASES = ROOT / "tests" / "cases" / "generator"
ROUTE_CASES = ROOT / "tests" / "cases" / "route"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LIBRARY = ["lm_mux2_1", "lm_einvn_1", "lm_xor2_1", "lm_saff_1"]

# The narrow NMOS (B) shares diffusion with the wide one (A); the PMOS pair is parallel.
NARROW_ORDER = {"N": "VSS MN0:A n1 MN1:B Y", "P": "Y MP0:A VDD MP1:B Y"}

# Cases and their calls. lm_widestep_1 takes the placer's best placement, because on the sticks
# of lm_mux2_1 its routing stays undecided; the other placements only cost time.
CASE_CALLS = {
    "lm_widestep_1": (CASES / "lm_widestep_1.cdl", {"placements": 1}),
    "lm_fingers_1": (CASES / "lm_fingers_1.cdl", {}),
    "lm_narrow_1": (CASES / "lm_narrow_1.cdl", {}),
    "lm_outsize_1": (CASES / "lm_outsize_1.cdl", {"widen": 1}),
    "lm_tie_vdd_case": (ROUTE_CASES / "lm_tie_vdd_case.cdl", {}),
    "lm_tie_vss_case": (ROUTE_CASES / "lm_tie_vss_case.cdl", {}),
}
BUILT = LIBRARY + sorted(CASE_CALLS)


def schematic(cell):
    if cell in CASE_CALLS:
        return read_cdl(CASE_CALLS[cell][0], cell)
    return read_cdl(ROOT / "cells" / f"{cell}.cdl", cell)


def build(rules, cell):
    if cell not in CASE_CALLS:
        return cli.layout_of(cell, rules)
    path, call = CASE_CALLS[cell]
    return draw.generate(rules, read_cdl(path, cell), **call)


@pytest.fixture(scope="module")
def built(rules):
    """Each cell built once a module; a failed build fails every test that asks for it"""
    cache = {}

    def layout(cell):
        if cell not in cache:
            start = time.process_time()
            try:
                cache[cell] = build(rules, cell)
                print(f"built {cell}: {cache[cell].width} um in {time.process_time() - start:.1f} CPU-s")
            except (draw.LayoutError, route.RouteError, place.PlacementError) as error:
                cache[cell] = error
                print(f"{cell} failed after {time.process_time() - start:.1f} CPU-s")
        if isinstance(cache[cell], Exception):
            pytest.fail(f"{cell} does not build: {cache[cell]}")
        return cache[cell]

    return layout


# Geometry helpers
def distance(a, b):
    """Euclidean distance between two rectangles, 0 where they touch or overlap"""
    dx = max(0.0, max(a.x0, b.x0) - min(a.x1, b.x1))
    dy = max(0.0, max(a.y0, b.y0) - min(a.y1, b.y1))
    return math.hypot(dx, dy)


def polygons(shapes):
    rectangles = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in shapes]
    return gdstk.boolean(rectangles, [], "or")


def polygon_area(items):
    return sum(polygon.area() for polygon in items)


def uncovered(rectangle, cover):
    """Area of a rectangle that the cover polygons leave open"""
    return polygon_area(gdstk.boolean(gdstk.rectangle((rectangle.x0, rectangle.y0), (rectangle.x1, rectangle.y1)),
                              cover, "not"))


def closing_gain(rules, shapes):
    """Area that a closing by just under Gat.b/2 adds to each net's merged GatPoly

    A gap of exactly Gat.b is legal and a closing by Gat.b/2 would just fill it, so the
    closing stops half a grid step short. The offsets round to 0.1 nm, because their default
    of 1 nm would round that reach up and grow every shape.
    """
    reach = rules.Gat.b / 2 - rules.grid / 2
    gains = {}
    for net in sorted({s.net for s in shapes if s.layer == "GatPoly"}):
        merged = polygons([s for s in shapes if s.layer == "GatPoly" and s.net == net])
        grown = gdstk.offset(merged, reach, join="miter", use_union=True, precision=1e-4)
        closed = gdstk.offset(grown, -reach, join="miter", use_union=True, precision=1e-4)
        gains[net] = polygon_area(gdstk.boolean(closed, merged, "not"))
    return gains


def crowded_pins(rules, shapes, bars):
    """Pin bars nearer than M1.b to another net's Metal1, or nearer than M1.e to a wide rail"""
    wide = rules.template["rail_width"] > rules.M1.e_w
    found = []
    for bar in bars:
        for shape in shapes:
            if shape.layer != "Metal1" or shape.net == bar.net:
                continue
            need = rules.M1.e if shape.tag == "rail" and wide else rules.M1.b
            gap = distance(bar, shape)
            if gap < need - 1e-6:
                found.append((bar.net, shape.net, round(gap, 4)))
    return found


def open_endcaps(rules, shapes):
    """Conts whose own net's Metal1 does not pass them by M1.c1 on two opposite sides"""
    metal = {net: polygons([s for s in shapes if s.layer == "Metal1" and s.net == net])
             for net in {s.net for s in shapes if s.layer == "Metal1"}}
    found = []
    for cont in (s for s in shapes if s.layer == "Cont"):
        cover = metal.get(cont.net, [])
        end, side = rules.M1.c1, rules.M1.c
        along_x = Shape("Metal1", cont.x0 - end, cont.y0 - side, cont.x1 + end, cont.y1 + side)
        along_y = Shape("Metal1", cont.x0 - side, cont.y0 - end, cont.x1 + side, cont.y1 + end)
        if uncovered(along_x, cover) > 1e-6 and uncovered(along_y, cover) > 1e-6:
            found.append(cont)
    return found


def activ_height_at(layout, x, row):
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
    return sorted({round((s.x0 + s.x1) / 2, 4) for s in layout.shapes if s.layer == "GatPoly" and s.tag == "gate"})


def gate_columns(placement):
    return sorted({slot for _, slot in placement.gates})


# Drawn devices
@pytest.mark.parametrize("cell", ["lm_mux2_1", "lm_einvn_1", "lm_widestep_1", "lm_fingers_1"])
def test_every_gate_sits_on_its_own_width(built, cell):
    layout = built(cell)
    placement = layout.placement
    positions = gate_positions(layout)
    columns = gate_columns(placement)
    assert len(positions) == len(columns), "one gate line position a gate column"
    checked = 0
    for x_gate, slot in zip(positions, columns):
        for row in ("N", "P"):
            device = placement.gates.get((row, slot))
            if device is None:
                continue
            height = activ_height_at(layout, x_gate, row)
            print(f"{cell} {device.name} at x = {x_gate:.3f}: Activ {height} um, w = {device.width} um")
            assert height == pytest.approx(device.width, abs=1e-6)
            checked += 1
    assert checked == len(placement.gates)


def test_gate_lines_keep_slot_order(rules, built):
    positions = gate_positions(built("lm_mux2_1"))
    print("gate lines at", positions)
    assert all(b - a >= rules.Gat.a + rules.Gat.b - 1e-9 for a, b in zip(positions, positions[1:]))


def test_compaction_never_moves_a_slot_left_of_the_one_before(rules, geo, built):
    layout = built("lm_widestep_1")
    drawn = place.expand(schematic("lm_widestep_1"))
    shapes = draw.slot_shapes(rules, drawn, layout.placement, layout.routing, geo)
    x, right = draw.compact(rules, shapes, layout.routing, geo)
    print("slot positions", x)
    assert all(b >= a for a, b in zip(x, x[1:]))
    assert right >= x[-1]


# Fingers
def test_fingers_split_the_total_width():
    cell = read_cdl(CASES / "lm_outsize_1.cdl")
    drawn = place.expand(cell, {"MN0": 2})
    widths = {device.name: device.width for device in drawn.devices}
    print("fingers", widths)
    assert widths == pytest.approx({"MN0.0": 0.37, "MN0.1": 0.37, "MP0": 1.12})
    first, second = drawn.devices[0], drawn.devices[1]
    assert (first.source, first.drain) == (second.drain, second.source)
    with pytest.raises(place.PlacementError, match="MN9"):
        place.expand(cell, {"MN9": 2})


def test_two_fingers_each_way_share_diffusion(built):
    layout = built("lm_fingers_1")
    placement = layout.placement
    for row, name, width in (("N", "MN0", 0.74), ("P", "MP0", 1.12)):
        fingers = sorted(device.name for (kind, _), device in placement.gates.items() if kind == row)
        widths = [device.width for (kind, _), device in placement.gates.items() if kind == row]
        print(f"{row} row: {fingers}, widths {widths}, islands {placement.islands[row]}")
        assert fingers == [f"{name}.0", f"{name}.1"]
        assert widths == pytest.approx([width, width])
        assert len(placement.islands[row]) == 1
        shared = [span for span in placement.spans if span.row == row and len(span.devices) == 2]
        assert [sorted(span.devices) for span in shared] == [fingers]

    # four gates in two columns, each column one line of A through both rows
    columns = gate_columns(placement)
    assert len(placement.gates) == 4 and len(columns) == 2
    for slot in columns:
        assert placement.gates[("N", slot)].gate == placement.gates[("P", slot)].gate == "A"
    assert len(gate_positions(layout)) == 2


# Finding 14: the row in the band takes a gate contact at the kit's output sizes
def test_gate_contact_at_output_sizes(rules, geo):
    cell = read_cdl(CASES / "lm_outsize_1.cdl")
    placement = place.from_sticks(cell, {"N": "VSS MN0:A Y", "P": "VDD MP0:A Y"})
    grid, _, _ = draw.grid_of(rules, cell, placement, geo)
    rows = geo["rows"]
    allowed = [rows[row] for slot, row in sorted(grid.contacts) if slot == 1]
    print("gate contacts of the column at rows", allowed)
    assert rows[geo["band"]] == pytest.approx(1.82)
    assert allowed == pytest.approx([1.82])
    assert not any(abs(y - 1.48) < 1e-6 or abs(y - 2.16) < 1e-6 for y in allowed)

    # the rows of the old anchor, 1.54 and 1.88, miss Cnt.e to one of the two devices
    n_top, p_bottom = draw.reach(placement, geo, [1])
    half = rules.Cnt.a / 2
    assert not draw.clear(1.54, half, rules.Cnt.e, n_top, p_bottom)
    assert not draw.clear(1.88, half, rules.Cnt.e, n_top, p_bottom)


def test_inverter_at_output_sizes_builds(built):
    # Three slots hold no two pin runs, so the inverter takes one more column pair; its gate
    # contact may then sit off the device's column, at a row the band does not hold
    layout = built("lm_outsize_1")
    contacts = [(round(s.x0, 3), round((s.y0 + s.y1) / 2, 4)) for s in layout.shapes
                if s.layer == "Cont" and s.tag == "poly"]
    print(f"lm_outsize_1: {layout.width} um, {layout.placement.slots} slots, gate contacts at {contacts}")
    assert sorted(layout.pins) == ["A", "Y"]
    assert len(contacts) >= 1


# Finding 17: a gate contact keeps Cnt.e from every diffusion within reach
def test_narrow_gate_contact_clears_wide_neighbour(rules, geo):
    cell = read_cdl(CASES / "lm_narrow_1.cdl")
    placement = place.from_sticks(cell, NARROW_ORDER)
    grid, _, _ = draw.grid_of(rules, cell, placement, geo)
    rows = geo["rows"]
    wide_slot = next(slot for (row, slot), d in placement.gates.items() if d.name == "MN0")
    narrow_slot = next(slot for (row, slot), d in placement.gates.items() if d.name == "MN1")
    wide_top = draw.band_of(geo, placement.gates[("N", wide_slot)])[1]
    half = rules.Cnt.a / 2
    allowed = [row for slot, row in sorted(grid.contacts) if slot == narrow_slot]
    print(f"MN1 in slot {narrow_slot}, MN0 in slot {wide_slot} (top {wide_top}): "
          f"contacts at rows {[rows[row] for row in allowed]}")
    assert abs(narrow_slot - wide_slot) == 2
    assert allowed, "no gate contact in the narrow device's column"

    # row 1.48 clears the narrow device's own diffusion, but not its neighbour's
    low = min(range(len(rows)), key=lambda row: abs(rows[row] - 1.48))
    n_top, p_bottom = draw.reach(placement, geo, [narrow_slot])
    assert draw.clear(rows[low], half, rules.Cnt.e, n_top, p_bottom)
    assert low not in allowed

    # no contact within reach of the wide device comes nearer than Cnt.e to it
    for slot, row in grid.contacts:
        if abs(slot - wide_slot) <= 2:
            assert rows[row] - half >= wide_top + rules.Cnt.e - 1e-9, (slot, rows[row])


@pytest.mark.parametrize("cell", BUILT)
def test_gate_contacts_clear_diffusion(rules, built, cell):
    layout = built(cell)
    activ = [s for s in layout.shapes if s.layer == "Activ"]
    conts = [s for s in layout.shapes if s.layer == "Cont" and s.tag == "poly"]
    nearest = min((distance(c, a) for c in conts for a in activ), default=None)
    print(f"{cell}: {len(conts)} gate contacts, nearest Activ {nearest} um")
    for cont in conts:
        for shape in activ:
            assert distance(cont, shape) >= rules.Cnt.e - 1e-6, (cont, shape)

    # GatPoly off the gate lines (pads, straps) keeps Gat.d from the devices' diffusion
    devices = [s for s in activ if s.tag in ("N", "P")]
    for poly in (s for s in layout.shapes if s.layer == "GatPoly" and s.tag != "gate"):
        for shape in devices:
            assert distance(poly, shape) >= rules.Gat.d - 1e-6, (poly, shape)


# Gat.b inside one net's GatPoly: no notch beside a pad
@pytest.mark.parametrize("gap, notch", [(0.13, True), (0.18, False)], ids=["under_gat_b", "at_gat_b"])
@pytest.mark.parametrize("joined", [False, True], ids=["pair", "joined"])
def test_closing_finds_a_notch(rules, gap, notch, joined):
    strap = Shape("GatPoly", 0.0, 0.0, 1.0, 0.13, "A", "strap")
    pad = Shape("GatPoly", 0.0, 0.13 + gap, 0.31, 0.44 + gap, "A", "pad")
    shapes = [strap, pad] + ([Shape("GatPoly", 0.0, 0.0, 0.13, 0.44 + gap, "A", "riser")] if joined else [])
    gain = closing_gain(rules, shapes)["A"]
    print(f"gap {gap} um, joined {joined}: closing adds {gain:.5f} um2")
    assert (gain > 1e-4) == notch


@pytest.mark.parametrize("cell", BUILT)
def test_no_notch_in_a_net_of_gatpoly(rules, built, cell):
    gains = closing_gain(rules, built(cell).shapes)
    print(f"{cell}: closing adds", {net: round(gain, 5) for net, gain in gains.items()})
    assert {net: gain for net, gain in gains.items() if gain > 1e-4} == {}


# Finding 16: a pin bar keeps M1.b from wires on the rows beside it
def test_crowded_pin_is_found(rules):
    rows = rules.rows()
    half = rules.V1.a / 2 + rules.V1.c
    bar = Shape("Metal1", 0.0, rows[3] - half, 1.0, rows[3] + half, "A", "pin")
    wire = Shape("Metal1", 0.2, rows[4] - rules.M1.a / 2, 0.8, rows[4] + rules.M1.a / 2, "B", "wire")
    found = crowded_pins(rules, [bar, wire], [bar])
    print("crowded", found)
    assert found == [("A", "B", 0.155)]
    assert crowded_pins(rules, [bar, wire], []) == []


@pytest.mark.parametrize("cell", BUILT)
def test_pin_bars_keep_m1b(rules, built, cell):
    layout = built(cell)
    pitch = rules.M1.a + rules.M1.b
    bars = list(layout.pins.values())
    for bar in bars:
        y = (bar.y0 + bar.y1) / 2
        beside = sorted({s.net for s in layout.shapes if s.layer == "Metal1" and s.net != bar.net and
                         abs(abs((s.y0 + s.y1) / 2 - y) - pitch) < 1e-6 and
                         s.x0 < bar.x1 + rules.M1.b and s.x1 > bar.x0 - rules.M1.b})
        print(f"{cell} {bar.net}: bar at y = {y:.2f}, other nets on the rows beside it: {beside}")
    assert crowded_pins(rules, layout.shapes, bars) == []


# Finding 18: every contact's Metal1 has its endcaps on one axis
def test_open_endcap_is_found(rules):
    cont = Shape("Cont", 0.0, 0.0, 0.16, 0.16, "A", "poly")
    short = Shape("Metal1", -0.04, 0.0, 0.21, 0.16, "A", "pad")
    assert open_endcaps(rules, [cont, short]) == [cont]
    along_y = Shape("Metal1", 0.0, -0.05, 0.16, 0.21, "A", "pad")
    assert open_endcaps(rules, [cont, short, along_y]) == []


@pytest.mark.parametrize("cell", BUILT)
def test_contacts_have_endcaps(rules, built, cell):
    layout = built(cell)
    conts = [s for s in layout.shapes if s.layer == "Cont"]
    missing = open_endcaps(rules, layout.shapes)
    print(f"{cell}: {len(conts)} contacts, {len(missing)} without M1.c1 endcaps")
    assert missing == []


# Gates tied to a rail
@pytest.mark.parametrize("cell, rail", [("lm_tie_vdd_case", "VDD"), ("lm_tie_vss_case", "VSS")])
def test_tied_gate_reaches_its_rail(built, cell, rail):
    layout = built(cell)
    routing = layout.routing
    assert route.check(routing) == []
    tied = [device for device in layout.placement.gates.values() if device.gate == rail]
    assert len(tied) == 1
    wire = routing.nets[rail]
    line = [node for node, net in routing.grid.forced.items() if net == rail]
    print(f"{cell}: {tied[0].name} line {sorted(line)}, contacts {sorted(wire.contacts)}, rail straps {sorted(wire.rails)}")
    assert line and set(line) <= wire.poly
    assert wire.contacts and wire.rails

    # the line reaches the rail through a Cont, from GatPoly to Metal1
    graph = nx.Graph()
    graph.add_edges_from(tuple(pair) for pair in wire.edges)
    top = 0 if rail == "VSS" else len(routing.grid.rows) - 1
    graph.add_edges_from((("rail", rail), (route.METAL, slot, top)) for slot in wire.rails)
    start = (route.POLY,) + line[0]
    assert start in graph and nx.has_path(graph, start, ("rail", rail))
    path = nx.shortest_path(graph, start, ("rail", rail))
    assert any(a[0] == route.POLY and b[0] == route.METAL for a, b in zip(path, path[1:]))
    assert any(s.layer == "Cont" and s.tag == "poly" and s.net == rail for s in layout.shapes)


# Inputs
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


# Views
def test_lef_rectangles_are_ordered(rules, built, tmp_path):
    path = tmp_path / "lm_mux2_1.lef"
    lef.write_lef(rules, built("lm_mux2_1"), path)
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
    pytest.param("lm_mux2_1", "sg13g2_mux2_1", marks=pytest.mark.miss("lm_mux2_1 is 12 sites against 10")),
    pytest.param("lm_einvn_1", "sg13g2_einvn_2", marks=pytest.mark.miss("lm_einvn_1 is 10 sites against 9")),
    pytest.param("lm_xor2_1", "sg13g2_xor2_1", marks=pytest.mark.miss("lm_xor2_1 is 11 sites against 8")),
    pytest.param("lm_saff_1", "sg13g2_dfrbp_1", marks=pytest.mark.miss("lm_saff_1 is 31 sites against 29")),
])
def test_area_within_kit_neighbour(cell, kit):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    kit_area = lef_size((Path(pdk) / KIT_LEF).read_text(), kit)
    area = lef_size((ROOT / "lef" / f"{cell}.lef").read_text(), cell)
    print(f"{cell}: {area:.4f} um2, {kit}: {kit_area:.4f} um2")
    assert area <= kit_area + 1e-6


@pytest.mark.parametrize("cell", BUILT)
def test_every_pin_holds_two_via1_landings(rules, geo, built, cell):
    layout = built(cell)
    half_x = rules.V1.a / 2 + rules.V1.c1
    half_y = rules.V1.a / 2 + rules.V1.c
    pitch = rules.template["m2_pitch"]
    assert sorted(layout.pins) == sorted(schematic(cell).signal_ports)
    for net, bar in layout.pins.items():
        y = (bar.y0 + bar.y1) / 2
        assert any(abs(y - row) < 1e-6 for row in geo["rows"]), f"{net} bar off the Metal1 rows"
        assert bar.y1 - bar.y0 >= 2 * half_y - 1e-9
        landings = [k * pitch for k in range(1, int(layout.width / pitch))
                    if bar.x0 - 1e-9 <= k * pitch - half_x and k * pitch + half_x <= bar.x1 + 1e-9]
        print(f"{cell} {net}: bar {bar.x0:.3f} to {bar.x1:.3f} at y = {y:.2f}, landings {landings}")
        assert len(landings) >= 2
