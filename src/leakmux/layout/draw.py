"""Cell assembly and compaction"""

import math
import time
from dataclasses import dataclass, field

from leakmux.layout import place, primitives as prim, route
from leakmux.layout.place import ROWS
from leakmux.layout.primitives import Shape
from leakmux.layout.route import METAL, POLY
from leakmux.netlist import SUPPLIES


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
    rows = rules.rows()
    low, high = rules.gate_contact_band()
    half = rules.Cnt.a / 2
    band = [k for k, y in enumerate(rows) if y - half >= low - 1e-9 and y + half <= high + 1e-9]
    if len(band) != 1:
        raise LayoutError(f"expected one Metal1 row inside the gate-contact band {low}-{high}, found {len(band)}")
    strap = rules.Gat.a / 2
    return {
        "rows": rows,
        "band": band[0],
        "n_bottom": t["nmos_bottom"],
        "p_top": t["pmos_top"],
        "n_top_limit": rules.nmos_top_limit(),
        "p_bottom_limit": rules.pmos_bottom_limit(),
        # straps below the NMOS row and above the PMOS row keep Gat.d from the devices
        "low_strap": rules.snap(t["nmos_bottom"] - rules.Gat.d - strap),
        "high_strap": rules.snap(t["pmos_top"] + rules.Gat.d + strap),
    }


def check_devices(rules, cell, geo):
    enclosure = rules.Cnt.a / 2 + rules.Cnt.c
    for device in cell.devices:
        for name, size in (("w", device.width), ("l", device.length)):
            if abs(size / rules.grid - round(size / rules.grid)) > 1e-6:
                what = "finger width" if name == "w" and "." in device.name else name
                raise LayoutError(f"{cell.name}: {device.name} has {what}={size}, off the {rules.grid} um grid")
        if abs(device.length - rules.Gat.a) > 1e-6:
            raise LayoutError(f"{cell.name}: {device.name} has l={device.length}; the generator draws l={rules.Gat.a}")
        if device.width < 2 * enclosure - 1e-9:
            raise LayoutError(f"{cell.name}: {device.name} w={device.width} is too narrow for a contact")
        if device.kind == "N" and geo["n_bottom"] + device.width > geo["n_top_limit"] + 1e-9:
            raise LayoutError(f"{cell.name}: {device.name} w={device.width} passes NW.d below the well")
        if device.kind == "P" and geo["p_top"] - device.width < geo["p_bottom_limit"] - 1e-9:
            raise LayoutError(f"{cell.name}: {device.name} w={device.width} passes NW.c inside the well")


def band_of(geo, device):
    """Bottom and top of a device's diffusion"""
    if device.kind == "N":
        return geo["n_bottom"], round(geo["n_bottom"] + device.width, 4)
    return round(geo["p_top"] - device.width, 4), geo["p_top"]


def diffusion_at(placement, geo, slot, row):
    """Bottom and top of the row's diffusion in one slot: its gate's, or the island's between gates"""
    device = placement.gates.get((row, slot))
    if device is not None:
        return band_of(geo, device)
    for first, last in placement.islands[row]:
        if first <= slot <= last:
            return band_of(geo, narrower(placement, row, slot))
    return None


def reach(placement, geo, slots, through=False):
    """Highest NMOS top and lowest PMOS bottom in these slots; with `through`, gateless slots only"""
    n_top = p_bottom = None
    for slot in slots:
        for row in ROWS:
            if through and (row, slot) in placement.gates:
                continue
            band = diffusion_at(placement, geo, slot, row)
            if band is None:
                continue
            if row == "N":
                n_top = band[1] if n_top is None else max(n_top, band[1])
            else:
                p_bottom = band[0] if p_bottom is None else min(p_bottom, band[0])
    return n_top, p_bottom


def clear(y, half, space, n_top, p_bottom):
    """True where a shape of half-height `half` at y keeps `space` from both diffusions"""
    if n_top is not None and y - half < n_top + space - 1e-9:
        return False
    if p_bottom is not None and y + half > p_bottom - space + 1e-9:
        return False
    return True


def grid_of(rules, cell, placement, geo):
    """Router grid, terminals and pins of one placement"""
    rows = geo["rows"]
    top = len(rows)
    poly_y = {-1: geo["low_strap"], top: geo["high_strap"]}
    poly_y.update(enumerate(rows))
    strap = rules.Gat.a / 2
    cont = rules.Cnt.a / 2
    pad = cont + rules.Cnt.d
    poly = set()
    contacts = set()
    forced = {}
    forced_edges = {}

    chains = {}

    def force(slot, levels, net, device):
        chains[device.name] = tuple((slot, level) for level in levels)
        for level in levels:
            owner = forced.setdefault((slot, level), net)
            if owner != net:
                raise route.RouteError(cell.name, [owner, net], f"gate lines of {owner} and {net} meet in slot {slot}")
        for a, b in zip(levels, levels[1:]):
            forced_edges[frozenset(((slot, a), (slot, b)))] = net

    for slot in range(placement.slots):
        gate_slot = slot % 2 == 1
        # a gate line may run anywhere in its column, but not over diffusion between gates
        if gate_slot:
            n_top, p_bottom = reach(placement, geo, [slot], through=True)
        else:
            n_top, p_bottom = reach(placement, geo, range(slot - 1, slot + 2))
        for level in range(-1, top + 1):
            y = poly_y[level]
            if level in (-1, top) or clear(y, strap, rules.Gat.d, n_top, p_bottom):
                poly.add((slot, level))
        if not gate_slot:
            continue
        n = placement.gates.get(("N", slot))
        p = placement.gates.get(("P", slot))
        if n:
            # the line passes its diffusion by Gat.c
            end = next(k for k in range(top) if rows[k] + strap >= band_of(geo, n)[1] + rules.Gat.c - 1e-9)
            force(slot, list(range(-1, end + 1)), n.gate, n)
        if p:
            end = next(k for k in reversed(range(top)) if rows[k] - strap <= band_of(geo, p)[0] - rules.Gat.c + 1e-9)
            force(slot, list(range(end, top + 1)), p.gate, p)

    # gate contacts keep Cnt.e and Gat.d from every diffusion within reach
    for slot in range(placement.slots):
        near = range(slot - 2, slot + 3) if slot % 2 else range(slot - 1, slot + 2)
        n_top, p_bottom = reach(placement, geo, near)
        for row, y in enumerate(rows):
            if (slot, row) not in poly:
                continue
            if clear(y, cont, rules.Cnt.e, n_top, p_bottom) and clear(y, pad, rules.Gat.d, n_top, p_bottom):
                contacts.add((slot, row))

    # where a pad may widen to meet its net's own strap on the next level
    fills = set()
    for slot in range(placement.slots):
        near = range(slot - 2, slot + 3) if slot % 2 else range(slot - 1, slot + 2)
        n_top, p_bottom = reach(placement, geo, near)
        for level in range(top):
            for side in (level - 1, level + 1):
                if (slot, level) not in contacts and (slot, level) not in poly or (slot, side) not in poly:
                    continue
                low, high = sorted((poly_y[level], poly_y[side]))
                low, high = (low - pad, high + strap) if side > level else (low - strap, high + pad)
                middle, half = (low + high) / 2, (high - low) / 2
                if clear(middle, half, rules.Gat.d, n_top, p_bottom):
                    fills.add((slot, level, side))

    poly_edges = set()
    for slot, level in poly:
        if (slot + 1, level) in poly:
            poly_edges.add(frozenset(((slot, level), (slot + 1, level))))
        if (slot, level + 1) in poly:
            poly_edges.add(frozenset(((slot, level), (slot, level + 1))))
    grid = route.Grid(placement.slots, rows, geo["band"], poly, poly_edges, contacts, forced, forced_edges,
                      poly_y, close=round(rules.Gat.a + rules.Gat.b, 4),
                      padded_close=round(pad + strap + rules.Gat.b, 4), fills=fills, legal=rules.rows())

    terminals = []
    for (row, slot), device in sorted(placement.gates.items()):
        chain = chains[device.name]
        end = chain[-1] if row == "N" else chain[0]
        terminals.append(route.Terminal(device.gate, "gate", (end,), device.name, chain))
    for span in placement.spans:
        if not span.contact:
            continue
        options = []
        for slot in span.slots():
            options += contact_options(rules, placement, geo, span, slot)
        if not options:
            raise LayoutError(f"{cell.name}: no contact fits the {span.net} diffusion of "
                              f"{', '.join(span.devices)}")
        terminals.append(route.Terminal(span.net, "diff", tuple(options), "/".join(span.devices)))
    return grid, terminals, list(cell.signal_ports)


def narrower(placement, row, slot):
    """The narrower of the nearest gates on either side of a diffusion slot, in its island"""
    for first, last in placement.islands[row]:
        if first <= slot <= last:
            break
    else:
        raise LayoutError(f"slot {slot} lies in no {row} island")
    step = 1 if slot % 2 == 0 else 2
    left = [placement.gates[(row, s)] for s in range(slot - step, first, -2) if (row, s) in placement.gates][:1]
    right = [placement.gates[(row, s)] for s in range(slot + step, last, 2) if (row, s) in placement.gates][:1]
    return min(left + right, key=lambda device: device.width)


def contact_options(rules, placement, geo, span, slot):
    """Rows where a diffusion contact in this slot can meet Metal1, at or near the row"""
    rows = geo["rows"]
    width = narrower(placement, span.row, slot).width
    enclosure = rules.Cnt.a / 2 + rules.Cnt.c
    if span.row == "N":
        low, high = geo["n_bottom"] + enclosure, geo["n_bottom"] + width - enclosure
    else:
        low, high = geo["p_top"] - width + enclosure, geo["p_top"] - enclosure
    pitch = rows[1] - rows[0]
    half = rules.M1.a / 2
    cont = rules.Cnt.a / 2
    options = []
    for row, y in enumerate(rows):
        centre = rules.snap(min(max(y, low), high))
        if centre < low - 1e-9 or centre > high + 1e-9 or abs(centre - y) >= pitch / 2 - 1e-9:
            continue
        # an offset pad takes its endcaps along the riser, moved at least M1.c1 off the row
        # so that the lower endcap stays inside the row's own wire
        upright = abs(centre - y) > 1e-9
        if upright and abs(centre - y) < rules.M1.c1 - 1e-9:
            moved = rules.snap(y + math.copysign(rules.M1.c1, centre - y))
            upright = low - 1e-9 <= moved <= high + 1e-9
            centre = moved if upright else centre
        reach = cont + rules.M1.c1 if upright else half
        bottom, top = min(centre - reach, y - half), max(centre + reach, y + half)
        blocks = tuple(k for k, other in enumerate(rows) if k != row and
                       max(other - half - top, bottom - (other + half)) < rules.M1.b - 1e-9)
        options.append(route.Contact(slot, row, centre, blocks, upright))
    return options


# per-slot shapes at x = 0
def slot_shapes(rules, cell, placement, routing, geo):
    grid = routing.grid
    rows = geo["rows"]
    poly_y = grid.poly_y
    strap = rules.Gat.a / 2
    pad = rules.Cnt.a / 2 + rules.Cnt.d
    m1 = rules.M1.a / 2
    cont = rules.Cnt.a / 2
    endcap = cont + rules.M1.c1
    rail_y = {"VSS": rules.template["vss_y"], "VDD": rules.template["vdd_y"]}
    shapes = {slot: [] for slot in range(placement.slots)}
    padded = route.padded_nodes(routing)

    for net, wire in sorted(routing.nets.items()):
        for slot, row in sorted(wire.metal):
            shapes[slot].append(prim.box("Metal1", 0, rows[row], m1, m1, net, "node"))
        for slot, level in sorted(wire.poly):
            gate = grid.forced.get((slot, level)) == net
            half = pad if (slot, level) in padded else strap
            shapes[slot].append(prim.box("GatPoly", 0, poly_y[level], strap, half, net, "gate" if gate else "node"))
        for pair in sorted(wire.edges, key=sorted):
            a, b = sorted(pair)
            if a[1] != b[1] or a[0] != b[0]:
                continue
            slot = a[1]
            if a[0] == METAL:
                y0, y1 = sorted((rows[a[2]], rows[b[2]]))
                shapes[slot].append(Shape("Metal1", -m1, y0, m1, y1, net, "riser"))
            else:
                y0, y1 = sorted((poly_y[a[2]], poly_y[b[2]]))
                gate = frozenset((a[1:], b[1:])) in grid.forced_edges
                shapes[slot].append(Shape("GatPoly", -strap, y0, strap, y1, net, "gate" if gate else "riser"))
        for slot, row in sorted(wire.contacts):
            y = rows[row]
            shapes[slot] += [prim.box("Cont", 0, y, cont, cont, net, "poly"),
                             prim.box("GatPoly", 0, y, pad, pad, net, "pad"),
                             prim.box("Metal1", 0, y, endcap, cont + rules.M1.c, net, "pad")]
        # the net's own GatPoly on a level next to a pad merges with it at the pad's width
        for slot, level in sorted(padded):
            if padded[(slot, level)] != net:
                continue
            for side in (level - 1, level + 1):
                near = (slot, side) in wire.poly and abs(poly_y[side] - poly_y[level]) < grid.padded_close - 1e-9
                turns = any(frozenset(((POLY, slot, side), (POLY, other, side))) in wire.edges
                            for other in (slot - 1, slot + 1))
                if near and turns and (slot, level, side) in grid.fills:
                    if side > level:
                        y0, y1 = poly_y[level], poly_y[side] + strap
                    else:
                        y0, y1 = poly_y[side] - strap, poly_y[level]
                    shapes[slot].append(Shape("GatPoly", -pad, y0, pad, y1, net, "pad"))
        for option in sorted(wire.diffusion, key=lambda o: (o.slot, o.row)):
            y = rows[option.row]
            pad_x, pad_y = (cont + rules.M1.c, endcap) if option.upright else (endcap, cont + rules.M1.c)
            shapes[option.slot] += [prim.box("Cont", 0, option.y, cont, cont, net, "diffusion"),
                                    prim.box("Metal1", 0, option.y, pad_x, pad_y, net, "pad")]
            if abs(option.y - y) > 1e-9:
                shapes[option.slot].append(Shape("Metal1", -m1, min(y, option.y), m1, max(y, option.y), net, "riser"))
        row_y = rows[0] if net == "VSS" else rows[-1]
        for slot in sorted(wire.rails):
            shapes[slot].append(Shape("Metal1", -m1, min(row_y, rail_y[net]), m1, max(row_y, rail_y[net]), net, "strap"))

    # a Metal1 piece of one or two nodes is lengthened along its row to M1.d
    half_length = rules.snap_up(rules.M1.d / rules.M1.a / 2)
    for net, wire in sorted(routing.nets.items()):
        for piece in metal_pieces(wire):
            if len(piece) > 2 or any(net == other for other in SUPPLIES) or wire.pin and \
                    any((slot, wire.pin[0]) in piece for slot in range(wire.pin[1], wire.pin[2] + 1)):
                continue
            slot, row = min(piece)
            shapes[slot].append(prim.box("Metal1", 0, rows[row], half_length, m1, net, "area"))

    # diffusion, for the spacings of contacts and GatPoly to Activ
    enclosure = rules.Cnt.a / 2 + rules.Cnt.c
    for row in ROWS:
        for number, (first, last) in enumerate(placement.islands[row]):
            tag = f"{row}{number}"
            gates = [(slot, placement.gates[(row, slot)]) for slot in range(first + 1, last, 2)
                     if (row, slot) in placement.gates]
            for slot, device in gates:
                y0, y1 = band_of(geo, device)
                shapes[slot].append(Shape("Activ", -device.length / 2, y0, device.length / 2, y1, tag, "diff"))
            for slot in range(first, last + 1, 2):
                y0, y1 = band_of(geo, narrower(placement, row, slot))
                shapes[slot].append(Shape("Activ", 0, y0, 0, y1, tag, "diff"))
            y0, y1 = band_of(geo, gates[0][1])
            shapes[first].append(Shape("Activ", -enclosure, y0, 0, y1, tag, "end"))
            y0, y1 = band_of(geo, gates[-1][1])
            shapes[last].append(Shape("Activ", 0, y0, enclosure, y1, tag, "end"))

            # wider diffusion must pass its gate by Act.c before it steps down
            for k, (slot, device) in enumerate(gates):
                extent = device.length / 2 + rules.Act.c
                for side, other in ((-1, gates[k - 1] if k else None), (1, gates[k + 1] if k + 1 < len(gates) else None)):
                    if other is None or other[1].width >= device.width - 1e-9:
                        continue
                    y0, y1 = row_band(geo, row, other[1].width, device.width)
                    x0, x1 = (-extent, 0) if side < 0 else (0, extent)
                    shapes[slot].append(Shape("Activ", x0, y0, x1, y1, tag, "overhang"))
    return shapes


def metal_pieces(wire):
    """The net's Metal1 nodes in pieces joined on Metal1"""
    left = set(wire.metal)
    pieces = []
    while left:
        start = left.pop()
        piece = {start}
        queue = [start]
        while queue:
            slot, row = queue.pop()
            for other in ((slot - 1, row), (slot + 1, row), (slot, row - 1), (slot, row + 1)):
                if other in left and frozenset(((METAL, slot, row), (METAL,) + other)) in wire.edges:
                    left.discard(other)
                    piece.add(other)
                    queue.append(other)
        pieces.append(piece)
    return sorted(pieces, key=min)


def row_band(geo, row, narrow, wide):
    """The part of a wide device's diffusion that a narrower neighbour lacks"""
    if row == "N":
        return geo["n_bottom"] + narrow, geo["n_bottom"] + wide
    return geo["p_top"] - wide, geo["p_top"] - narrow


def joined(rules, routing, net, layer, i, j, y0, y1):
    """The y range that a straight run of the net's own wire covers from slot i to slot j

    Only runs at a level inside y0..y1 count; None where there is none.
    """
    wire = routing.nets.get(net)
    if wire is None:
        return None
    grid = routing.grid
    kind = POLY if layer == "GatPoly" else METAL
    levels = sorted(grid.poly_y) if kind == POLY else range(len(grid.rows))
    for level in levels:
        y = grid.poly_y[level] if kind == POLY else grid.rows[level]
        if not (y0 - 1e-9 <= y <= y1 + 1e-9):
            continue
        if all(frozenset(((kind, s, level), (kind, s + 1, level))) in wire.edges for s in range(i, j)):
            if kind == METAL:
                half = rules.M1.a / 2
            elif all((s, level) in wire.contacts or (s + 1, level) in wire.contacts for s in range(i, j)):
                half = rules.Cnt.a / 2 + rules.Cnt.d
            else:
                half = rules.Gat.a / 2
            return y - half, y + half
    return None


def separation(rules, a, b, gap):
    """Least x distance between the edges of two shapes whose y gap is `gap`"""
    space = spacing(rules)
    layers = {a.layer, b.layer}
    tags = {a.tag, b.tag}
    if a.layer == b.layer and a.layer in space:
        need = space[a.layer]
    elif layers == {"Cont", "GatPoly"} and "diffusion" in tags:
        need = rules.Cnt.f
    elif layers == {"Cont", "Activ"} and "poly" in tags:
        need = rules.Cnt.e
    elif layers == {"Activ", "GatPoly"} and ("overhang" in tags and "gate" in tags
                                             or not tags & {"gate", "overhang"}):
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
                    need = pair_distance(rules, a, b, i, j, routing)
                    if need is not None:
                        lowest = max(lowest, x[i] + need)
        x[j] = rules.snap_up(lowest)
    right = max((x[s] + shape.x1 + margin[shape.layer] for s in range(count) for shape in shapes[s]
                 if shape.layer in margin), default=0.0)
    return x, right


def pair_distance(rules, a, b, i, j, routing):
    if a.layer == "Activ" and b.layer == "Activ" and a.net == b.net:
        return None
    gap = max(0.0, max(a.y0, b.y0) - min(a.y1, b.y1))
    same = a.layer == b.layer and a.net and a.net == b.net and a.layer in ("Metal1", "GatPoly")
    if same:
        # joined pieces merge, unless both reach past the run that joins them, which leaves a notch
        low, high = max(a.y0, b.y0), min(a.y1, b.y1)
        covered = joined(rules, routing, a.net, a.layer, i, j, low, high) if high >= low else None
        if covered and covered[0] <= low + 1e-9 and high <= covered[1] + 1e-9:
            return None
    need = separation(rules, a, b, gap)
    if need is None:
        return None
    return round(a.x1 - b.x0 + need, 6)


def check_same_slot(rules, cell, shapes):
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
    check_same_slot(rules, cell, shapes)
    bounds = {}
    for _ in range(20):
        x, right = compact(rules, shapes, routing, geo, bounds)
        width = round(math.ceil(right / rules.site - 1e-9) * rules.site, 4)
        layout = draw(rules, cell, placement, routing, geo, shapes, x, width)
        short = place_pins(rules, layout, geo, x)
        if not short:
            return layout
        # no room on the run's row: open the slot after the run
        for net in short:
            _, first, last = routing.nets[net].pin
            after = min(last + 1, len(x) - 1)
            bounds[after] = rules.snap_up(x[after] + rules.template["m2_pitch"] / 2)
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


def place_pins(rules, layout, geo, x):
    """A Metal1 bar on each pin's run, stretched along its row to hold two Via1 landings"""
    bar_half = rules.V1.a / 2 + rules.V1.c
    m1 = rules.M1.a / 2
    margin = edge_margins(rules)["Metal1"]
    metal = [shape for shape in layout.shapes if shape.layer == "Metal1"]
    short = []
    for net in sorted(layout.pins):
        row, first, last = layout.routing.nets[net].pin
        y = geo["rows"][row]
        bar = Shape("Metal1", x[first] - m1, y - bar_half, x[last] + m1, y + bar_half, net, "pin")
        own = [shape for shape in metal if shape.net == net]
        window = free_window(rules, metal, bar, margin, layout.width)
        pair = None
        if window is not None:
            pair = landing_pair(rules, window[0], window[1], bar.x0, bar.x1,
                                lambda left, right: clear_of_own(rules, own, bar, left, right))
        if pair is None:
            short.append(net)
            continue
        bar = Shape("Metal1", pair[0], y - bar_half, pair[1], y + bar_half, net, "pin")
        layout.pins[net] = bar
        layout.shapes.append(bar)
        metal.append(bar)
    return short


def clear_of_own(rules, own, bar, left, right):
    """A bar must join each of its net's own shapes, keep M1.b from it, or meet it through a riser

    A shape that lies within the width of a riser from the bar forms no notch with the bar.
    """
    stretched = Shape(bar.layer, left, bar.y0, right, bar.y1, bar.net, bar.tag)
    touching = [shape for shape in own if overlap(shape, stretched)]
    for shape in own:
        gap_y = max(0.0, max(shape.y0, bar.y0) - min(shape.y1, bar.y1))
        gap_x = max(0.0, max(shape.x0, left) - min(shape.x1, right))
        if gap_x <= 1e-9 and gap_y <= 1e-9:
            continue
        need = separation(rules, shape, bar, gap_y)
        if need is None or gap_x >= need - 1e-9:
            continue
        if any(riser.x0 <= shape.x0 + 1e-9 and shape.x1 <= riser.x1 + 1e-9 and
               riser.y0 <= max(shape.y0, bar.y0) + 1e-9 and min(shape.y1, bar.y1) <= riser.y1 + 1e-9 and
               overlap(riser, shape) for riser in touching):
            continue
        return False
    return True


def overlap(a, b):
    return max(a.x0, b.x0) <= min(a.x1, b.x1) + 1e-9 and max(a.y0, b.y0) <= min(a.y1, b.y1) + 1e-9


def free_window(rules, metal, bar, low, high_edge):
    """How far a bar may stretch along its row before it meets another net's Metal1"""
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
    grid = routing.grid
    rows = geo["rows"]
    m1 = rules.M1.a / 2
    strap = rules.Gat.a / 2
    pad = rules.Cnt.a / 2 + rules.Cnt.d
    padded = route.padded_nodes(routing)
    out = []
    for slot, items in shapes.items():
        for shape in items:
            if shape.layer == "Activ":
                continue
            out.append(shape.moved(x[slot]))

    # wires between slots; pin bars come later, once the width is known
    pins = {net: None for net, wire in routing.nets.items() if wire.pin}
    for net, wire in sorted(routing.nets.items()):
        for pair in sorted(wire.edges, key=sorted):
            a, b = sorted(pair, key=lambda node: node[1])
            if a[0] != b[0] or a[1] == b[1]:
                continue
            if a[0] == POLY:
                # a strap that leaves a contact keeps the pad's height, so that no notch opens beside it
                level = a[2]
                y = grid.poly_y[level]
                tall = (a[1], level) in wire.contacts or (b[1], level) in wire.contacts
                half = pad if tall else strap
                out.append(Shape("GatPoly", x[a[1]] - strap, y - half, x[b[1]] + strap, y + half, net, "strap"))
            else:
                y = rows[a[2]]
                out.append(Shape("Metal1", x[a[1]] - m1, y - m1, x[b[1]] + m1, y + m1, net, "wire"))

    # diffusion
    contacts = [option for wire in routing.nets.values() for option in wire.diffusion]
    for row in ROWS:
        for first, last in placement.islands[row]:
            out.extend(diffusion(rules, placement, row, first, last, x, geo, contacts))

    # template
    out.extend(prim.tap_strip(rules, width, "VSS"))
    out.extend(prim.tap_strip(rules, width, "VDD"))
    out.extend(prim.wells(rules, width))
    out.append(prim.outline(rules, width))
    return Layout(cell.name, width, out, pins, dict(cell.directions), tuple(cell.ports), placement, routing)


def diffusion(rules, placement, row, first, last, x, geo, contacts):
    """Activ of one island: each device at its own width, joined at the slots between"""
    enclosure = rules.Cnt.a / 2 + rules.Cnt.c

    def rect(x0, x1, y0, y1):
        return Shape("Activ", x0, y0, x1, y1, None, row)

    gates = [(slot, placement.gates[(row, slot)]) for slot in range(first + 1, last, 2)
             if (row, slot) in placement.gates]
    shapes = []
    for k, (slot, device) in enumerate(gates):
        y0, y1 = band_of(geo, device)
        left = x[first] - enclosure if k == 0 else x[gates[k - 1][0]] + device.length / 2
        right = x[last] + enclosure if k == len(gates) - 1 else x[gates[k + 1][0]] - device.length / 2
        extent = device.length / 2 + rules.Act.c
        middle_left = left
        if k:
            previous = x[gates[k - 1][0]] + gates[k - 1][1].length / 2
            middle_left = max(previous, min(x[slot - 1], x[slot] - extent))
        middle_right = right
        if k < len(gates) - 1:
            following = x[gates[k + 1][0]] - gates[k + 1][1].length / 2
            middle_right = min(following, max(x[slot + 1], x[slot] + extent))
        shapes.append(rect(middle_left, middle_right, y0, y1))
        if k < len(gates) - 1:
            narrow = min((device, gates[k + 1][1]), key=lambda d: d.width)
            y0, y1 = band_of(geo, narrow)
            shapes.append(rect(x[slot + 1], x[gates[k + 1][0] - 1], y0, y1))
    for option in contacts:
        if first <= option.slot <= last and option.slot % 2 == 0 and any(abs(option.slot - s) == 1 for s, _ in gates):
            in_row = (option.y < geo["n_top_limit"]) == (row == "N")
            if in_row:
                shapes.append(rect(x[option.slot] - enclosure, x[option.slot] + enclosure,
                                   option.y - enclosure, option.y + enclosure))
    return shapes


def generate(rules, cell, order=None, fingers=None, placements=8, builds=400, pin_length=2,
             probe=50.0, work=500.0, polish=50.0, widen=1, split=None, log=None):
    """Place, route and draw a cell

    The kept placements and their widened copies are tried narrowest first, the placer's
    order breaking ties. Each goes to the exact model for `probe` thousand conflicts, which
    settles most of them; where none routes, each undecided one gets `work` thousand in turn.
    """
    geo = geometry(rules)
    drawn = place.expand(cell, fingers)
    check_devices(rules, drawn, geo)
    tries = []
    for placement in place.candidates(drawn, order, keep=placements, builds=builds, split=split):
        for _ in range(widen + 1):
            tries.append(placement)
            placement = placement.insert(2 * ((placement.slots // 2) // 2))
    tries.sort(key=lambda placement: placement.slots)
    failures = []
    undecided = []
    log = log or (lambda text: None)
    started = time.process_time()

    def note(placement, text):
        log(f"{cell.name}: {placement.slots} slots, N {' '.join(placement.order['N'])}, "
            f"P {' '.join(placement.order['P'])}: {text} ({time.process_time() - started:.1f} CPU-s)")

    def narrowest(placement, routings):
        """The narrowest drawing of the routings, the first on a tie"""
        best = None
        for routing in routings:
            try:
                layout = assemble(rules, drawn, placement, routing, geo)
            except LayoutError as error:
                failures.append(error)
                note(placement, str(error))
                continue
            if best is None or layout.width < best.width - 1e-9:
                best = layout
        if best is not None:
            note(placement, f"{best.routing.status}, {best.width} um, narrowest of {len(routings)}")
        return best

    for placement in tries:
        try:
            grid, terminals, pins = grid_of(rules, drawn, placement, geo)
        except (route.RouteError, LayoutError) as error:
            failures.append(error)
            continue
        try:
            routings = route.decide(cell.name, grid, terminals, pins, pin_length, work=probe, polish=polish)
        except route.RouteError as error:
            failures.append(error)
            note(placement, str(error))
            if not error.proved:
                undecided.append((placement, grid, terminals, pins))
            continue
        layout = narrowest(placement, routings)
        if layout is not None:
            return layout
    # a second search with no more conflicts than the first would only repeat it
    for placement, grid, terminals, pins in (undecided if work > probe else []):
        try:
            routings = route.decide(cell.name, grid, terminals, pins, pin_length, work=work, polish=polish)
        except route.RouteError as error:
            failures.append(error)
            note(placement, str(error))
            continue
        layout = narrowest(placement, routings)
        if layout is not None:
            return layout
    last = failures[-1] if failures else "no placement"
    raise LayoutError(f"no layout after {len(failures)} tries of {len(tries)} placements "
                      f"(widened up to {widen} slot pairs); last: {last}")
