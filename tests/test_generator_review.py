"""Cases from the review of the generator as built"""

import copy
import shutil
from pathlib import Path

import gdstk
import pytest

from leakmux import cli
from leakmux.layout import draw, place, route
from leakmux.netlist import NetlistError, read_cdl

CASES = Path(__file__).parent / "cases" / "generator"
TOLERANCE = 1e-4


@pytest.fixture(scope="module")
def built(rules):
    layouts = {}
    for cell in ("lm_notch_1", "lm_pullup_1", "lm_inverter_1"):
        print(f"building {cell}")
        layouts[cell] = cli.layout_of(cell, rules, CASES)
        print(f"{cell}: {layouts[cell].width} um")
    return layouts


def closing_gain(rectangles, space):
    """Area (um2) that closing adds to the union: a notch or gap under `space` adds some

    Shapes are scaled to nm so that the offsets' precision leaves no slivers, and the closing
    is a quarter grid step under half the space, so that a gap of exactly `space` stays open.
    """
    scale = 1000
    polygons = [gdstk.rectangle((x0 * scale, y0 * scale), (x1 * scale, y1 * scale))
                for x0, y0, x1, y1 in rectangles]
    merged = gdstk.boolean(polygons, [], "or")
    reach = (space * scale - 1.25) / 2
    grown = gdstk.offset(merged, reach, join="miter", use_union=True)
    closed = gdstk.offset(grown, -reach, join="miter", use_union=True)
    return (sum(p.area() for p in closed) - sum(p.area() for p in merged)) / scale ** 2


def metal_notches(rules, layout):
    by_net = {}
    for shape in layout.shapes:
        if shape.layer == "Metal1" and shape.net:
            by_net.setdefault(shape.net, []).append((shape.x0, shape.y0, shape.x1, shape.y1))
    return {net: round(closing_gain(rects, rules.M1.b), 5) for net, rects in sorted(by_net.items())
            if closing_gain(rects, rules.M1.b) > TOLERANCE}


# the notch helper itself
@pytest.mark.parametrize("gap, notch", [(0.13, True), (0.175, True), (0.18, False)])
def test_closing_finds_a_notch_under_the_space(rules, gap, notch):
    # a U of two legs joined at the bottom, the legs `gap` apart
    legs = [(0, 0, 0.16, 0.6), (0.16 + gap, 0, 0.32 + gap, 0.6), (0, 0, 0.32 + gap, 0.16)]
    gain = closing_gain(legs, rules.M1.b)
    print(f"gap {gap}: closing adds {gain:.5f} um2")
    assert (gain > TOLERANCE) == notch


# finding 1: an offset diffusion pad beside a wire on the next row
def test_offset_pad_leaves_no_metal_notch(rules, built):
    layout = built["lm_notch_1"]
    offsets = [option for wire in layout.routing.nets.values() for option in wire.diffusion
               if abs(option.y - rules.rows()[option.row]) > 1e-9]
    print("offset contacts:", offsets)
    assert offsets, "the case no longer draws an offset contact"
    assert metal_notches(rules, layout) == {}


def test_every_cell_is_free_of_metal_notches(rules, built):
    for cell, layout in built.items():
        print(cell, metal_notches(rules, layout))
        assert metal_notches(rules, layout) == {}


# finding 2: the M1.d lengthening stays on the grid
def test_every_shape_is_on_the_grid(rules, built):
    for cell, layout in built.items():
        off = [shape for shape in layout.shapes
               if any(abs(value / rules.grid - round(value / rules.grid)) > 1e-6
                      for value in (shape.x0, shape.y0, shape.x1, shape.y1))]
        print(f"{cell}: {len(off)} shapes off the {rules.grid} um grid")
        assert off == []


def test_every_metal_piece_meets_m1d(rules, built):
    for cell, layout in built.items():
        small = []
        for net in sorted({shape.net for shape in layout.shapes if shape.layer == "Metal1" and shape.net}):
            polygons = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in layout.shapes
                        if s.layer == "Metal1" and s.net == net]
            small += [(net, round(p.area(), 4)) for p in gdstk.boolean(polygons, [], "or")
                      if p.area() < rules.M1.d - 1e-6]
        print(f"{cell}: pieces under M1.d {small}")
        assert small == []


def test_lone_metal_node_is_lengthened_on_the_grid(rules, built):
    # a planted net whose Metal1 is one node, as a gate contact that only crosses to GatPoly leaves
    layout = built["lm_inverter_1"]
    routing = copy.deepcopy(layout.routing)
    routing.nets["q"] = route.NetRoute("q", metal={(0, 4)})
    shapes = draw.slot_shapes(rules, None, layout.placement, routing, draw.geometry(rules))
    lengthened = [shape for shape in shapes[0] if shape.net == "q" and shape.tag == "area"]
    print("lengthened:", lengthened)
    assert len(lengthened) == 1
    shape = lengthened[0]
    assert (shape.x1 - shape.x0) * (shape.y1 - shape.y0) >= rules.M1.d - 1e-9
    assert all(abs(value / rules.grid - round(value / rules.grid)) < 1e-6
               for value in (shape.x0, shape.y0, shape.x1, shape.y1))


# finding 4: an inverter builds without a call
def test_inverter_builds_without_a_call(built):
    layout = built["lm_inverter_1"]
    assert sorted(layout.pins) == ["A", "Y"]
    assert layout.width > 0


# finding 6: the call's values are checked
@pytest.mark.parametrize("text, words", [
    ('CALL = {"placements": "8"}', ["placements", "a whole number", "'8'"]),
    ('CALL = {"split": "no"}', ["split", "true or false"]),
    ('CALL = {"widen": -1}', ["widen", "at least 0"]),
    ('CALL = {"work": True}', ["work", "a number"]),
    ('CALL = {"nets": ["A"]}', ["unknown key nets"]),
], ids=["text-count", "text-switch", "negative", "switch-for-number", "old-key"])
def test_bad_call_is_refused(tmp_path, text, words):
    shutil.copy(CASES / "lm_inverter_1.cdl", tmp_path)
    (tmp_path / "lm_inverter_1.py").write_text(text + "\n")
    with pytest.raises(NetlistError) as caught:
        cli.generator_call("lm_inverter_1", tmp_path)
    print(caught.value)
    for word in words:
        assert word in str(caught.value)


# finding 7: sticks that name a device drawn as fingers
def test_sticks_naming_a_fingered_device_say_so():
    cell = place.expand(read_cdl(CASES / "lm_fingers_1.cdl"))
    parents = sorted({name.split(".")[0] for name in (d.name for d in cell.devices) if "." in name})
    assert parents, "the case has no device of several fingers"
    parent = parents[0]
    device = next(d for d in cell.devices if d.name.startswith(parent + "."))
    row = device.kind
    sticks = {"N": "a MN0:b c", "P": "a MP0:b c"}
    sticks[row] = f"{device.source} {parent}:{device.gate} {device.drain}"
    with pytest.raises(place.PlacementError) as caught:
        place.from_sticks(cell, sticks)
    print(caught.value)
    assert f"names {parent}, which is drawn as fingers" in str(caught.value)


# Review of the SAT router, fault 1: two gate terminals of one net on one node are one hub
def test_gate_lines_ending_on_one_node_route(rules):
    cell = read_cdl(CASES / "lm_shared_gate_1.cdl", "lm_shared_gate_1")
    placement = next(iter(place.candidates(place.expand(cell, None), keep=1)))
    placement = placement.insert(2 * ((placement.slots // 2) // 2))
    grid, terminals, pins = draw.grid_of(rules, cell, placement, draw.geometry(rules))
    ends = [terminal.nodes[0] for terminal in terminals if terminal.net == "A" and terminal.kind == "gate"]
    print(f"gate terminals of A end on {ends}")
    assert len(ends) == 2 and ends[0] == ends[1]
    routings = route.decide(cell.name, grid, terminals, pins, work=50, polish=0)
    assert routings and not route.check(routings[0])
    assert draw.generate(rules, cell).width > 0
