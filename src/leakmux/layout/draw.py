"""Cell assembly and compaction"""

import itertools
import math
from dataclasses import dataclass, field

from leakmux.layout import place, primitives as prim, route
from leakmux.layout.place import ROWS, RAIL
from leakmux.layout.primitives import Shape
from leakmux.netlist import SUPPLIES

SPACED = ("Activ", "GatPoly", "Cont", "Metal1")


class LayoutError(RuntimeError):
    pass


@dataclass
class Layout:
    name: str
    width: float
    shapes: list
    pins: dict                      # net -> pin Shape on Metal1
    directions: dict
    ports: tuple = ()
    placement: object = None
    routing: object = None
    notes: list = field(default_factory=list)


def spacing(rules):
    return {"Activ": rules.Act.b, "GatPoly": rules.Gat.b, "Cont": rules.Cnt.b, "Metal1": rules.M1.b}


def geometry(rules):
    """Vertical positions every cell shares, from the rule table"""
    t = rules.template
    tracks = rules.tracks()
    low, high = rules.gate_contact_band()
    half = rules.Cnt.a / 2
    band = [k for k, y in enumerate(tracks) if y - half >= low - 1e-9 and y + half <= high + 1e-9]
    if len(band) != 1:
        raise LayoutError(f"expected one track inside the gate-contact band {low}-{high}, found {len(band)}")
    return {
        "tracks": tracks,
        "band": band[0],
        "n_bottom": t["nmos_bottom"],
        "p_top": t["pmos_top"],
        "n_top_limit": rules.nmos_top_limit(),
        "p_bottom_limit": rules.pmos_bottom_limit(),
        "n_contact": tracks[0],
        "p_contact": tracks[-1],
    }


def check_devices(rules, cell, geo):
    half = rules.Cnt.a / 2 + rules.Cnt.c
    for device in cell.devices:
        for name, size in (("w", device.width), ("l", device.length)):
            if abs(size / rules.grid - round(size / rules.grid)) > 1e-6:
                raise LayoutError(f"{cell.name}: {device.name} has {name}={size}, off the {rules.grid} um grid")
        if abs(device.length - rules.Gat.a) > 1e-6:
            raise LayoutError(f"{cell.name}: {device.name} has l={device.length}; the generator draws l={rules.Gat.a}")
        if device.kind == "N":
            top = geo["n_bottom"] + device.width
            if top > geo["n_top_limit"] + 1e-9:
                raise LayoutError(f"{cell.name}: {device.name} w={device.width} passes NW.d below the well")
            if top < geo["n_contact"] + half - 1e-9:
                raise LayoutError(f"{cell.name}: {device.name} w={device.width} is too narrow for a contact")
        else:
            bottom = geo["p_top"] - device.width
            if bottom < geo["p_bottom_limit"] - 1e-9:
                raise LayoutError(f"{cell.name}: {device.name} w={device.width} passes NW.c inside the well")
            if bottom > geo["p_contact"] - half + 1e-9:
                raise LayoutError(f"{cell.name}: {device.name} w={device.width} is too narrow for a contact")


def terminals(cell, placement, geo):
    """Router terminals and rail contacts of one placement"""
    grid = route.Grid(placement.slots, geo["tracks"], geo["band"], legal=geo["tracks"])
    items = []
    rails = {}
    seen_gates = set()
    for (row, slot), device in sorted(placement.gates.items()):
        if slot in seen_gates:
            continue
        seen_gates.add(slot)
        items.append(route.Terminal(device.gate, ((slot, route.POLY),), "gate"))
    for span in placement.spans:
        if not span.contact:
            continue
        track = grid.n_track if span.row == "N" else grid.p_track
        slots = span.slots()
        if span.net in SUPPLIES:
            if span.net != RAIL[span.row]:
                raise LayoutError(f"{cell.name}: {span.net} diffusion in the {span.row} row")
            rails[(span.row, slots[len(slots) // 2])] = span.net
            continue
        items.append(route.Terminal(span.net, tuple((s, track) for s in slots), "diff"))
    pins = [p for p in cell.signal_ports]
    return grid, items, rails, pins


# per-slot shapes at x = 0
def slot_shapes(rules, cell, placement, routing, geo):
    tracks = geo["tracks"]
    band_y = tracks[geo["band"]]
    strap = rules.Gat.a / 2
    pad = rules.Cnt.a / 2 + rules.Cnt.d
    m1 = rules.M1.a / 2
    rail_y = {"VSS": rules.template["vss_y"], "VDD": rules.template["vdd_y"]}
    shapes = {slot: [] for slot in range(placement.slots)}

    # gates
    for slot in range(1, placement.slots, 2):
        n = placement.gates.get(("N", slot))
        p = placement.gates.get(("P", slot))
        if not n and not p:
            continue
        device = n or p
        y0 = geo["n_bottom"] - rules.Gat.c if n else band_y - strap
        y1 = geo["p_top"] + rules.Gat.c if p else band_y + strap
        shapes[slot].append(prim.gate_line(rules, 0, device.length, y0, y1, device.gate))

    # routed nets
    for net, r in sorted(routing.nets.items()):
        for slot, level in sorted(r.nodes, key=route.node_key):
            if level == route.POLY:
                if slot in r.contacts:
                    continue
                half = pad if padded_strap(r, slot) else strap
                shapes[slot].append(prim.box("GatPoly", 0, band_y, strap, half, net, "strap"))
            else:
                shapes[slot].append(prim.box("Metal1", 0, tracks[level], m1, m1, net, f"node{level}"))
        for slot in sorted(r.contacts):
            vertical = riser_at(r, (slot, geo["band"]))
            shapes[slot].extend(prim.poly_contact(rules, 0, band_y, net, vertical))
        for slot, level in sorted(r.diffusion):
            vertical = riser_at(r, (slot, level))
            shapes[slot].extend(prim.diffusion_contact(rules, 0, tracks[level], net, vertical))
        for edge in r.edges:
            a, b = sorted(edge, key=route.node_key)
            if a[0] == b[0] and route.POLY not in (a[1], b[1]):
                y0, y1 = sorted((tracks[a[1]], tracks[b[1]]))
                shapes[a[0]].append(Shape("Metal1", -m1, y0, m1, y1, net, "riser"))

    # rail contacts and their straps
    for (row, slot), net in sorted(routing.rails.items()):
        y = tracks[routing.grid.n_track if row == "N" else routing.grid.p_track]
        shapes[slot].extend(prim.diffusion_contact(rules, 0, y, net, vertical=True))
        shapes[slot].append(Shape("Metal1", -m1, min(y, rail_y[net]), m1, max(y, rail_y[net]), net, "strap"))

    # wider diffusion must pass its gate by Act.c before it steps down
    for row in ROWS:
        for number, (first, last) in enumerate(placement.islands[row]):
            gates = [(slot, placement.gates[(row, slot)]) for slot in range(first + 1, last, 2)
                     if (row, slot) in placement.gates]
            for k, (slot, device) in enumerate(gates):
                reach = device.length / 2 + rules.Act.c
                for side, other in ((-1, gates[k - 1] if k else None), (1, gates[k + 1] if k + 1 < len(gates) else None)):
                    if other is None or other[1].width >= device.width - 1e-9:
                        continue
                    y0, y1 = row_band(geo, row, other[1].width, device.width)
                    x0, x1 = (-reach, 0) if side < 0 else (0, reach)
                    shapes[slot].append(Shape("Activ", x0, y0, x1, y1, f"{row}{number}", "overhang"))

    # island ends, for Act.b between islands
    enclosure = rules.Cnt.a / 2 + rules.Cnt.c
    for row in ROWS:
        y0, y1 = (geo["n_bottom"], geo["n_top_limit"]) if row == "N" else (geo["p_bottom_limit"], geo["p_top"])
        for number, (first, last) in enumerate(placement.islands[row]):
            tag = f"{row}{number}"
            shapes[first].append(Shape("Activ", -enclosure, y0, 0, y1, tag, "end"))
            shapes[last].append(Shape("Activ", 0, y0, enclosure, y1, tag, "end"))
    return shapes


def padded_strap(net_route, slot):
    """A GatPoly node joined by a strap to a neighbouring contact is drawn at the pad's height"""
    for other in (slot - 1, slot + 1):
        if other in net_route.contacts and frozenset(((slot, route.POLY), (other, route.POLY))) in net_route.edges:
            return True
    return False


def riser_at(net_route, node):
    """A contact whose Metal1 leaves vertically takes its endcaps along y"""
    slot, level = node
    for edge in net_route.edges:
        if node in edge:
            other = next(iter(edge - {node}))
            if other[0] == slot and other[1] != route.POLY:
                return True
    return False


def row_band(geo, row, narrow, wide):
    """The part of a wide device's diffusion that a narrower neighbour lacks"""
    if row == "N":
        return geo["n_bottom"] + narrow, geo["n_bottom"] + wide
    return geo["p_top"] - wide, geo["p_top"] - narrow


def joined(routing, net, layer, i, j, y0, y1, geo):
    """True where a straight run of the net's own wire links slots i and j inside y0..y1"""
    r = routing.nets.get(net)
    if r is None:
        return False
    tracks = geo["tracks"]
    levels = [route.POLY] if layer == "GatPoly" else range(len(tracks))
    for level in levels:
        y = tracks[geo["band"]] if level == route.POLY else tracks[level]
        if not (y0 - 1e-9 <= y <= y1 + 1e-9):
            continue
        if all(frozenset(((s, level), (s + 1, level))) in r.edges for s in range(i, j)):
            return True
    return False


def separation(rules, a, b, gap):
    """Least x distance between the edges of two shapes whose y gap is `gap`"""
    space = spacing(rules)
    if a.layer == b.layer and a.layer in space:
        need = space[a.layer]
    elif {a.layer, b.layer} == {"Cont", "GatPoly"} and "diffusion" in (a.tag, b.tag) and "gate" in (a.tag, b.tag):
        need = rules.Cnt.f
    elif {a.layer, b.layer} == {"Activ", "GatPoly"} and "overhang" in (a.tag, b.tag) and "gate" in (a.tag, b.tag):
        need = rules.Gat.d
    else:
        return None
    if gap >= need - 1e-9:
        return None
    return rules.snap_up(math.sqrt(max(need * need - gap * gap, 0.0)))


def edge_margins(rules):
    """Distance of each layer from the cell side: half its spacing, and pSD.c inside the implant"""
    margin = {layer: rules.snap_up(value / 2) for layer, value in spacing(rules).items()}
    margin["Activ"] = max(margin["Activ"], rules.snap_up(rules.pSD.c - rules.template["psd_overhang"]))
    return margin


def compact(rules, shapes, routing, geo, bounds=None):
    """Slot positions: every spacing met, each slot as far left as it can go"""
    count = len(shapes)
    bounds = bounds or {}
    margin = edge_margins(rules)
    x = [0.0] * count
    for j in range(count):
        # a slot never passes the one before it, even where nothing in it needs spacing
        lowest = max(bounds.get(j, 0.0), x[j - 1] if j else 0.0)
        for shape in shapes[j]:
            if shape.layer in margin:
                lowest = max(lowest, margin[shape.layer] - shape.x0)
        for i in range(j):
            for a in shapes[i]:
                for b in shapes[j]:
                    need = pair_distance(rules, a, b, i, j, routing, geo)
                    if need is not None:
                        lowest = max(lowest, x[i] + need)
        x[j] = rules.snap_up(lowest)
    right = max((x[s] + shape.x1 + margin[shape.layer] for s in range(count) for shape in shapes[s]
                 if shape.layer in margin), default=0.0)
    return x, right


def pair_distance(rules, a, b, i, j, routing, geo):
    if a.layer == "Activ" and b.layer == "Activ" and a.net == b.net:
        return None
    gap = max(0.0, max(a.y0, b.y0) - min(a.y1, b.y1))
    same = a.layer == b.layer and a.net and a.net == b.net and a.layer in ("Metal1", "GatPoly")
    if same and a.layer == "GatPoly" and "strap" not in (a.tag, b.tag):
        # gate lines and pads reach past the strap that joins them, so they keep Gat.b apart
        same = False
    if same:
        low, high = max(a.y0, b.y0), min(a.y1, b.y1)
        if high >= low and joined(routing, a.net, a.layer, i, j, low, high, geo):
            return None
    need = separation(rules, a, b, gap)
    if need is None:
        return None
    return round(a.x1 - b.x0 + need, 6)


def check_same_slot(rules, cell, shapes, routing, geo):
    for slot, items in shapes.items():
        for k, a in enumerate(items):
            for b in items[k + 1:]:
                if a.layer != b.layer or a.net == b.net or a.layer not in ("Metal1", "GatPoly"):
                    continue
                gap = max(a.y0, b.y0) - min(a.y1, b.y1)
                if gap < spacing(rules)[a.layer] - 1e-9:
                    raise LayoutError(f"{cell.name}: {a.net} and {b.net} meet on {a.layer} in slot {slot}")


def assemble(rules, cell, placement, routing, geo):
    shapes = slot_shapes(rules, cell, placement, routing, geo)
    check_same_slot(rules, cell, shapes, routing, geo)
    bounds = {}
    for _ in range(20):
        x, right = compact(rules, shapes, routing, geo, bounds)
        width = round(math.ceil(right / rules.site - 1e-9) * rules.site, 4)
        layout = draw(rules, cell, placement, routing, geo, shapes, x, width)
        short = place_pins(rules, layout, geo)
        if not short:
            return layout
        # no room anywhere: open the slots after the pin's own Metal1
        for net in short:
            slots = sorted({slot for slot, level in routing.nets[net].nodes if level != route.POLY})
            last = slots[-1] + 1 if slots[-1] + 1 < len(x) else slots[-1]
            bounds[last] = rules.snap_up(x[last] + rules.template["m2_pitch"] / 2)
    raise LayoutError(f"{cell.name}: pins {', '.join(short)} found no room for two Via1 landings")


def landing_pair(rules, low, high, x0, x1, fits=lambda left, right: True):
    """Shortest bar that holds x0..x1 and two Via1 landings on Metal2 tracks, inside low..high"""
    half = rules.V1.a / 2 + rules.V1.c1
    pitch = rules.template["m2_pitch"]
    best = None
    k = max(1, math.ceil((low + half) / pitch - 1e-9))
    while (k + 1) * pitch + half <= high + 1e-9:
        left = min(x0, rules.snap(k * pitch - half))
        right = max(x1, rules.snap((k + 1) * pitch + half))
        if left >= low - 1e-9 and right <= high + 1e-9 and fits(left, right):
            if best is None or right - left < best[1] - best[0] - 1e-9:
                best = (left, right)
        k += 1
    return best


def place_pins(rules, layout, geo, orders=120):
    """A Metal1 bar on a legal track for each pin, touching its own net, with two Via1 landings

    Pins are placed one after another, each taking its shortest bar; the first pin order in which
    every pin fits is kept, up to a fixed count of orders.
    """
    metal = [shape for shape in layout.shapes if shape.layer == "Metal1"]
    best = None
    for order in itertools.islice(itertools.permutations(sorted(layout.pins)), orders):
        bars, short = pin_bars(rules, layout, geo, metal, order)
        if best is None or len(short) < len(best[1]):
            best = (bars, short)
        if not short:
            break
    bars, short = best
    for net, bar in bars.items():
        layout.pins[net] = bar
        layout.shapes.append(bar)
    return short


def pin_bars(rules, layout, geo, metal, order):
    bar_half = rules.V1.a / 2 + rules.V1.c
    margin = edge_margins(rules)["Metal1"]
    band_y = geo["tracks"][geo["band"]]
    metal = list(metal)
    bars = {}
    short = []
    for net in order:
        options = []
        own = [shape for shape in metal if shape.net == net]
        for y in geo["tracks"]:
            for shape in own:
                if not (shape.y0 - 1e-9 <= y <= shape.y1 + 1e-9):
                    continue
                bar = Shape("Metal1", shape.x0, y - bar_half, shape.x1, y + bar_half, net, "pin")
                window = free_window(rules, metal, bar, margin, layout.width)
                if window is None:
                    continue
                pair = landing_pair(rules, window[0], window[1], bar.x0, bar.x1,
                                    lambda left, right: clear_of_own(rules, own, bar, left, right))
                if pair:
                    options.append((round(pair[1] - pair[0], 4), -abs(y - band_y), pair[0], y, pair))
        if not options:
            short.append(net)
            continue
        _, _, _, y, (x0, x1) = min(options)
        bar = Shape("Metal1", x0, y - bar_half, x1, y + bar_half, net, "pin")
        bars[net] = bar
        metal.append(bar)
    return bars, short


def clear_of_own(rules, own, bar, left, right):
    """A bar must either join each of its net's own shapes or keep M1.b from it"""
    for shape in own:
        gap_y = max(0.0, max(shape.y0, bar.y0) - min(shape.y1, bar.y1))
        gap_x = max(0.0, max(shape.x0, left) - min(shape.x1, right))
        if gap_x <= 1e-9 and gap_y <= 1e-9:
            continue
        need = separation(rules, shape, bar, gap_y)
        if need is not None and gap_x < need - 1e-9:
            return False
    return True


def free_window(rules, metal, bar, low, high_edge):
    """How far a bar may stretch along its track before it meets another net's Metal1"""
    low, high = low, high_edge - low
    for shape in metal:
        if shape.net == bar.net:
            continue
        gap = max(0.0, max(shape.y0, bar.y0) - min(shape.y1, bar.y1))
        need = separation(rules, shape, bar, gap)
        if need is None:
            continue
        if shape.x1 + need <= bar.x0 + 1e-9:
            low = max(low, shape.x1 + need)
        elif shape.x0 - need >= bar.x1 - 1e-9:
            high = min(high, shape.x0 - need)
        else:
            return None
    return low, high


def draw(rules, cell, placement, routing, geo, shapes, x, width):
    tracks = geo["tracks"]
    band_y = tracks[geo["band"]]
    m1 = rules.M1.a / 2
    strap = rules.Gat.a / 2
    pad = rules.Cnt.a / 2 + rules.Cnt.d
    out = []
    for slot, items in shapes.items():
        for shape in items:
            if shape.layer == "Activ" and shape.tag in ("end", "overhang"):
                continue
            out.append(shape.moved(x[slot]))

    # wires between slots; pin bars come later, once the width is known
    pins = {net: None for net, r in routing.nets.items() if r.pin}
    for net, r in sorted(routing.nets.items()):
        for edge in sorted(r.edges, key=lambda e: sorted(map(route.node_key, e))):
            a, b = sorted(edge, key=route.node_key)
            if a[0] == b[0]:
                continue
            if a[1] == route.POLY:
                # a strap that meets a contact keeps the pad's height, so that no notch opens beside it
                half = pad if (a[0] in r.contacts or b[0] in r.contacts or padded_strap(r, a[0])
                               or padded_strap(r, b[0])) else strap
                out.append(Shape("GatPoly", x[a[0]] - strap, band_y - half, x[b[0]] + strap, band_y + half, net, "strap"))
            else:
                out.append(Shape("Metal1", x[a[0]] - m1, tracks[a[1]] - m1, x[b[0]] + m1, tracks[a[1]] + m1, net, "wire"))

    # diffusion
    for row in ROWS:
        for first, last in placement.islands[row]:
            out.extend(diffusion(rules, placement, row, first, last, x, geo))

    # template
    out.extend(prim.tap_strip(rules, width, "VSS"))
    out.extend(prim.tap_strip(rules, width, "VDD"))
    out.extend(prim.wells(rules, width))
    out.append(prim.outline(rules, width))
    return Layout(cell.name, width, out, pins, dict(cell.directions), tuple(cell.ports), placement, routing)


def diffusion(rules, placement, row, first, last, x, geo):
    """Activ of one island: each device at its own width, joined at the slots between"""
    enclosure = rules.Cnt.a / 2 + rules.Cnt.c
    contact_reach = geo["n_contact"] + enclosure if row == "N" else geo["p_contact"] - enclosure

    def rect(x0, x1, width):
        if row == "N":
            y0, y1 = geo["n_bottom"], geo["n_bottom"] + width
        else:
            y0, y1 = geo["p_top"] - width, geo["p_top"]
        return Shape("Activ", x0, y0, x1, y1, None, row)

    gates = [(slot, placement.gates[(row, slot)]) for slot in range(first + 1, last, 2)
             if (row, slot) in placement.gates]
    shapes = []
    for k, (slot, device) in enumerate(gates):
        left = x[first] - enclosure if k == 0 else x[gates[k - 1][0]] + device.length / 2
        right = x[last] + enclosure if k == len(gates) - 1 else x[gates[k + 1][0]] - device.length / 2
        reach = device.length / 2 + rules.Act.c
        middle_left = left
        if k:
            previous = x[gates[k - 1][0]] + gates[k - 1][1].length / 2
            middle_left = max(previous, min(x[slot - 1], x[slot] - reach))
        middle_right = right
        if k < len(gates) - 1:
            following = x[gates[k + 1][0]] - gates[k + 1][1].length / 2
            middle_right = min(following, max(x[slot + 1], x[slot] + reach))
        shapes.append(rect(middle_left, middle_right, device.width))
        if k < len(gates) - 1:
            narrow = min(device.width, gates[k + 1][1].width)
            shapes.append(rect(x[slot + 1], x[gates[k + 1][0] - 1], narrow))
    contact_width = abs(contact_reach - (geo["n_bottom"] if row == "N" else geo["p_top"]))
    for span in placement.spans:
        if span.row == row and first <= span.first and span.last <= last and span.contact:
            for slot in span.slots():
                shapes.append(rect(x[slot] - enclosure, x[slot] + enclosure, contact_width))
    return shapes


def generate(rules, cell, order=None, nets=None, widen=4, placements=8, pin_lengths=(0, 1, 2, 3)):
    """Place, route and draw a cell; keep the narrowest of the pin-run lengths tried

    Where the channel is full, the placement is widened by one slot pair at a time.
    """
    geo = geometry(rules)
    check_devices(rules, cell, geo)
    failures = []
    for placement in place.candidates(cell, order)[:placements]:
        for extra in range(widen + 1):
            grid, items, rails, pins = terminals(cell, placement, geo)
            layouts = []
            # the call's pin-run lengths first; the others only if none of those gives a layout
            lengths = list(pin_lengths) + [n for n in range(4) if n not in pin_lengths]
            for number, length in enumerate(lengths):
                if layouts and number >= len(pin_lengths):
                    break
                try:
                    routing = route.route(cell.name, grid, items, pins, rails, nets, pin_length=length)
                    layouts.append(assemble(rules, cell, placement, routing, geo))
                except (route.RouteError, LayoutError) as error:
                    failures.append(error)
            if layouts:
                return min(layouts, key=lambda layout: layout.width)
            placement = placement.insert(2 * ((placement.slots // 2) // 2))
    last = failures[-1] if failures else "no placement"
    raise LayoutError(f"no layout after {len(failures)} tries; last: {last}")
