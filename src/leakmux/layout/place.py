"""Two-row placement"""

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


# Euler trails of a row
def row_graph(devices):
    graph = nx.MultiGraph()
    for device in devices:
        graph.add_edge(device.source, device.drain, key=device.name, device=device)
    return graph


def trail_covers(devices):
    """Every cover of the row's diffusion graph by maximal trails, as island lists"""
    graph = row_graph(devices)
    edges = {key: (u, v) for u, v, key in graph.edges(keys=True)}
    results = []
    seen = set()

    def extend(used, islands, trail):
        if len(results) >= TRAIL_LIMIT:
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


def assign_slots(n_gates, p_gates, pairs):
    """Odd slot for every gate, shared only by aligned pairs"""
    slot = {"N": {}, "P": {}}
    nxt = {"N": 1, "P": 1}
    sequences = {"N": n_gates, "P": p_gates}
    index = {"N": 0, "P": 0}
    pending = list(pairs)
    free = 1

    def place(rows):
        nonlocal free
        s = max([free] + [nxt[row] for row in rows])
        for row in rows:
            slot[row][index[row]] = s
            nxt[row] = s + 2
            index[row] += 1
        free = s + 2

    while index["N"] < len(n_gates) or index["P"] < len(p_gates):
        target = pending[0] if pending else (len(n_gates), len(p_gates))
        for row, limit in (("N", target[0]), ("P", target[1])):
            if index[row] < limit:
                if sequences[row][index[row]] is None:
                    # an island break needs an empty gate slot in this row
                    nxt[row] += 2
                    index[row] += 1
                else:
                    place([row])
                break
        else:
            place(["N", "P"])
            pending.pop(0)
    return slot, max(free, nxt["N"], nxt["P"]) - 1


def build(cell, n_islands, p_islands, devices=None):
    devices = devices or {d.name: d for d in cell.devices}
    islands = {"N": n_islands, "P": p_islands}
    lists = {row: gate_list(islands[row], devices) for row in ROWS}
    pairs = align(lists["N"], lists["P"])
    slot_of, count = assign_slots(lists["N"], lists["P"], pairs)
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


def net_spread(cell, placement):
    """Sum over nets of the slot range that their terminals cover"""
    where = {}
    for (row, slot), device in placement.gates.items():
        where.setdefault(device.gate, []).append(slot)
    for span in placement.spans:
        if span.contact and span.net not in SUPPLIES:
            where.setdefault(span.net, []).append((span.first + span.last) / 2)
    return sum(max(s) - min(s) for s in where.values())


def candidates(cell, order=None, limit=40):
    """Placements best first: most aligned gates, fewest slots, shortest nets"""
    if order:
        return [from_sticks(cell, order)]
    covers = {row: trail_covers(cell.row(row)) for row in ROWS}
    for row in ROWS:
        if not covers[row]:
            raise PlacementError(f"{cell.name}: no {row} diffusion order found")
    scored = []
    for n_cover in covers["N"]:
        for p_cover in covers["P"]:
            placement = build(cell, n_cover, p_cover)
            breaks = len(n_cover) + len(p_cover)
            scored.append(((placement.slots, breaks, net_spread(cell, placement)), placement))
    scored.sort(key=lambda item: (item[0], " ".join(item[1].order["N"]), " ".join(item[1].order["P"])))
    return [placement for _, placement in scored[:limit]]


def from_sticks(cell, sticks):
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
    return build(cell, islands["N"], islands["P"], devices)
