"""Two-row placement"""

import heapq
import itertools
from dataclasses import dataclass, field, replace

import networkx as nx

from leakmux.netlist import SUPPLIES

ROWS = ("N", "P")
RAIL = {"N": "VSS", "P": "VDD"}
TRAIL_LIMIT = 4000


class PlacementError(RuntimeError):
    pass


@dataclass
class Span:
    """Diffusion of one net between two gates of a row (or at an island end)"""
    row: str
    net: str
    first: int           # first D slot
    last: int            # last D slot
    contact: bool
    devices: tuple       # the devices whose source or drain this is

    def slots(self):
        return list(range(self.first, self.last + 1, 2))


@dataclass
class Placement:
    slots: int                                   # slot count; even slots are D, odd are G
    gates: dict = field(default_factory=dict)    # (row, slot) -> Device
    spans: list = field(default_factory=list)
    islands: dict = field(default_factory=dict)  # row -> [(first D slot, last D slot)]
    order: dict = field(default_factory=dict)    # row -> device names with "|" between islands

    def insert(self, at):
        """Widen by one empty G slot and one D slot before slot `at` (a D slot)"""
        shift = lambda s: s + 2 if s >= at else s
        gates = {(row, shift(slot)): device for (row, slot), device in self.gates.items()}
        spans = []
        for span in self.spans:
            first = shift(span.first)
            last = shift(span.last)
            if span.first < at <= span.last:
                first = span.first
            spans.append(Span(span.row, span.net, first, last, span.contact, span.devices))
        islands = {row: [(shift(a) if a >= at else a, shift(b)) for a, b in items]
                   for row, items in self.islands.items()}
        return Placement(self.slots + 2, gates, spans, islands, dict(self.order))


def expand(cell, counts=None):
    """The cell with each device drawn as its fingers, source and drain swapped finger by finger"""
    counts = counts or {}
    unknown = sorted(set(counts) - {device.name for device in cell.devices})
    if unknown:
        raise PlacementError(f"{cell.name}: the call gives fingers for {', '.join(unknown)}, which the schematic lacks")
    devices = []
    for device in cell.devices:
        count = counts.get(device.name, device.fingers)
        if not isinstance(count, int) or count < 1:
            raise PlacementError(f"{cell.name}: {device.name} needs a whole number of fingers, not {count!r}")
        if count == 1:
            devices.append(replace(device, fingers=1))
            continue
        width = round(device.width / count, 6)
        for k in range(count):
            source, drain = (device.source, device.drain) if k % 2 == 0 else (device.drain, device.source)
            devices.append(replace(device, name=f"{device.name}.{k}", source=source, drain=drain,
                                   width=width, fingers=1))
    return replace(cell, devices=tuple(devices))


# Euler trails of a row
def row_graph(devices):
    graph = nx.MultiGraph()
    for device in devices:
        graph.add_edge(device.source, device.drain, key=device.name, device=device)
    return graph


def trail_covers(devices, limit=TRAIL_LIMIT):
    """Covers of the row's diffusion graph by maximal trails, as island lists, fewest islands first"""
    graph = row_graph(devices)
    edges = {key: (u, v) for u, v, key in graph.edges(keys=True)}
    results = []
    seen = set()

    def extend(used, islands, trail):
        if len(results) >= limit:
            return
        node = trail[-1]
        moves = sorted(key for key, (u, v) in edges.items() if key not in used and node in (u, v))
        if moves:
            for key in moves:
                u, v = edges[key]
                other = v if node == u else u
                extend(used | {key}, islands, trail + [key, other])
            return
        islands = islands + [tuple(trail)]
        if len(used) == len(edges):
            signature = tuple(islands)
            if signature not in seen:
                seen.add(signature)
                results.append(list(islands))
            return
        starts = sorted({n for key, pair in edges.items() if key not in used for n in pair})
        odd = [n for n in starts if sum(1 for key, pair in edges.items()
                                        if key not in used and n in pair) % 2]
        for start in odd or starts:
            extend(used, islands, [start])

    nodes = sorted(graph.nodes)
    odd = [n for n in nodes if graph.degree(n) % 2]
    for start in odd or nodes:
        extend(frozenset(), [], [start])
    results.sort(key=lambda islands: (len(islands), [list(island) for island in islands]))
    return results


def gate_list(islands, devices_by_name):
    """Gate sequence with a break marker between islands"""
    out = []
    for number, island in enumerate(islands):
        if number:
            out.append(None)
        out.extend(devices_by_name[key] for key in island[1::2])
    return out


def align(n_gates, p_gates):
    """Longest common gate-net subsequence of the two rows"""
    a = [(g.gate if g else None) for g in n_gates]
    b = [(g.gate if g else None) for g in p_gates]
    table = [[0] * (len(b) + 1) for _ in range(len(a) + 1)]
    for i in range(len(a) - 1, -1, -1):
        for j in range(len(b) - 1, -1, -1):
            if a[i] is not None and a[i] == b[j]:
                table[i][j] = table[i + 1][j + 1] + 1
            else:
                table[i][j] = max(table[i + 1][j], table[i][j + 1])
    pairs = []
    i = j = 0
    while i < len(a) and j < len(b):
        if a[i] is not None and a[i] == b[j] and table[i][j] == table[i + 1][j + 1] + 1:
            pairs.append((i, j))
            i += 1
            j += 1
        elif table[i + 1][j] >= table[i][j + 1]:
            i += 1
        else:
            j += 1
    return pairs


def assign_slots(n_gates, p_gates, pairs, split=True):
    """Odd slot for every gate; aligned pairs share a column, and with split the others pair up too

    A column with gates of two nets is drawn as two GatPoly lines cut in the channel.
    """
    slot = {"N": {}, "P": {}}
    column = 1
    start = {"N": 0, "P": 0}
    for n_end, p_end in list(pairs) + [(len(n_gates), len(p_gates))]:
        parts = {"N": list(range(start["N"], n_end)), "P": list(range(start["P"], p_end))}
        if split:
            for k in range(max(len(parts["N"]), len(parts["P"]))):
                for row in ROWS:
                    if k < len(parts[row]):
                        slot[row][parts[row][k]] = column
                column += 2
        else:
            for row in ROWS:
                for index in parts[row]:
                    slot[row][index] = column
                    column += 2
        if n_end < len(n_gates):
            slot["N"][n_end] = slot["P"][p_end] = column
            column += 2
        start = {"N": n_end + 1, "P": p_end + 1}
    return slot, column - 1


def build(cell, n_islands, p_islands, devices=None, split=True):
    devices = devices or {d.name: d for d in cell.devices}
    islands = {"N": n_islands, "P": p_islands}
    lists = {row: gate_list(islands[row], devices) for row in ROWS}
    pairs = align(lists["N"], lists["P"])
    slot_of, count = assign_slots(lists["N"], lists["P"], pairs, split)
    placement = Placement(slots=count + 1)

    touches = {}
    for device in devices.values():
        for net in (device.source, device.drain):
            touches.setdefault(net, []).append(device.name)
        touches.setdefault(device.gate, []).append(device.name + ":g")

    for row in ROWS:
        position = 0
        placement.islands[row] = []
        placement.order[row] = []
        for number, island in enumerate(islands[row]):
            if number:
                position += 1
                placement.order[row].append("|")
            nets = island[0::2]
            keys = island[1::2]
            gate_slots = []
            for key in keys:
                gate_slots.append(slot_of[row][position])
                placement.gates[(row, slot_of[row][position])] = devices[key]
                placement.order[row].append(key)
                position += 1
            placement.islands[row].append((gate_slots[0] - 1, gate_slots[-1] + 1))
            for k, net in enumerate(nets):
                first = gate_slots[k - 1] + 1 if k else gate_slots[0] - 1
                last = gate_slots[k] - 1 if k < len(keys) else gate_slots[-1] + 1
                adjacent = tuple(keys[max(k - 1, 0):k + 1])
                external = net in SUPPLIES or net in cell.ports or \
                    set(touches.get(net, [])) - set(adjacent)
                placement.spans.append(Span(row, net, first, last, bool(external), adjacent))
    return placement


def net_spans(cell, placement):
    """Slot range of each net's gates and contacted diffusion"""
    where = {}
    for (row, slot), device in placement.gates.items():
        where.setdefault(device.gate, []).append(slot)
    for span in placement.spans:
        if span.contact and span.net not in SUPPLIES:
            where.setdefault(span.net, []).append((span.first + span.last) // 2)
    return {net: (min(slots), max(slots)) for net, slots in where.items()}


def density(cell, placement):
    """Most nets whose spans pass one slot"""
    spans = net_spans(cell, placement).values()
    return max((sum(1 for low, high in spans if low <= slot <= high) for slot in range(placement.slots)),
               default=0)


def spread(cell, placement):
    return sum(high - low for low, high in net_spans(cell, placement).values())


def columns(cover):
    """Gate columns that one row needs: its gates and a break between islands"""
    return sum((len(island) - 1) // 2 for island in cover) + len(cover) - 1


def candidates(cell, order=None, keep=8, builds=400, split=None):
    """Best placements by channel density, then width, from a bounded search

    Row orders are paired in the order of a lower bound on the columns they need, at most
    `builds` placements are built, and the `keep` best are returned.
    """
    if order:
        return [from_sticks(cell, order, split is not False)]
    covers = {row: trail_covers(cell.row(row)) for row in ROWS}
    for row in ROWS:
        if not covers[row]:
            raise PlacementError(f"{cell.name}: no {row} diffusion order found")
    sizes = {row: [columns(cover) for cover in covers[row]] for row in ROWS}
    heap = [(max(sizes["N"][0], sizes["P"][0]), 0, 0)]
    seen = {(0, 0)}
    best = {True: [], False: []}
    built = 0
    while heap and built < builds:
        _, i, j = heapq.heappop(heap)
        for variant in (True, False):
            if split is not None and variant != split:
                continue
            placement = build(cell, covers["N"][i], covers["P"][j], split=variant)
            built += 1
            kept = best[variant]
            if any(placement.gates == other.gates for _, other in kept):
                continue
            key = (density(cell, placement), placement.slots, spread(cell, placement),
                   " ".join(placement.order["N"]), " ".join(placement.order["P"]))
            kept.append((key, placement))
            kept.sort(key=lambda item: item[0])
            del kept[(keep + 1) // 2:]
        for a, b in ((i + 1, j), (i, j + 1)):
            if a < len(covers["N"]) and b < len(covers["P"]) and (a, b) not in seen:
                seen.add((a, b))
                heapq.heappush(heap, (max(sizes["N"][a], sizes["P"][b]), a, b))
    # split columns first, each list in its own order, the two interleaved
    merged = [item for pair in itertools.zip_longest(best[True], best[False]) for item in pair if item]
    unique = []
    for key, placement in merged:
        if not any(placement.gates == other.gates for other in unique):
            unique.append(placement)
    return unique[:keep]


def from_sticks(cell, sticks, split=True):
    """Placement from a stick diagram per row: net DEVICE:GATE net ... with | between islands

    The layout follows the sticks; sizes come from the schematic, and LVS compares the two.
    """
    known = {d.name: d for d in cell.devices}
    devices = {}
    islands = {}
    for row in ROWS:
        if row not in sticks:
            raise PlacementError(f"{cell.name}: the order gives no {row} row")
        islands[row] = []
        for text in sticks[row].split("|"):
            tokens = text.split()
            if len(tokens) < 3 or len(tokens) % 2 == 0:
                raise PlacementError(f"{cell.name}: {row} island {text.strip()!r} must read net DEVICE:GATE net ...")
            island = []
            for k, token in enumerate(tokens):
                if k % 2 == 0:
                    island.append(token)
                    continue
                name, sep, gate = token.partition(":")
                if not sep or not gate:
                    raise PlacementError(f"{cell.name}: {token!r} must read DEVICE:GATE")
                if name not in known:
                    fingers = sorted(k for k in known if k.startswith(name + "."))
                    if fingers:
                        raise PlacementError(f"{cell.name}: the order names {name}, which is drawn as fingers "
                                             f"{', '.join(fingers)}; name each finger")
                    raise PlacementError(f"{cell.name}: the order names {name}, which the schematic lacks")
                if known[name].kind != row:
                    raise PlacementError(f"{cell.name}: {name} is not in the {row} row")
                if name in devices:
                    raise PlacementError(f"{cell.name}: the order names {name} twice")
                devices[name] = replace(known[name], gate=gate, source=tokens[k - 1], drain=tokens[k + 1])
                island.append(name)
            islands[row].append(tuple(island))
    missing = sorted(set(known) - set(devices))
    if missing:
        raise PlacementError(f"{cell.name}: the order leaves out {', '.join(missing)}")
    return build(cell, islands["N"], islands["P"], devices, split)
