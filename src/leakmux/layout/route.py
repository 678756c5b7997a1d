"""Cell router"""

import itertools
from dataclasses import dataclass, field

import networkx as nx
from ortools.sat.python import cp_model

from leakmux.layout import sat

METAL = "m"
POLY = "p"
SUPPLY_RAILS = ("VSS", "VDD")



class RouteError(RuntimeError):
    def __init__(self, cell, nets, reason="", proved=False):
        self.cell = cell
        self.nets = sorted(nets)
        self.proved = proved     # the exact model showed that no routing exists
        if not self.nets:
            super().__init__(f"{cell}: {reason}")
            return
        text = f"{cell}: cannot route nets {', '.join(self.nets)}"
        super().__init__(text + (f" ({reason})" if reason else ""))


@dataclass(frozen=True)
class Contact:
    """A place where a diffusion terminal may be contacted"""
    slot: int
    row: int
    y: float             # centre of the Cont, which may sit off its row inside narrow diffusion
    blocks: tuple = ()   # rows of the same slot that the offset pad comes too close to
    upright: bool = False  # the pad's endcaps run along the riser, so the pad is no wider than it


@dataclass
class Terminal:
    net: str
    kind: str            # "gate" (a poly node) or "diff" (Contact options)
    nodes: tuple
    name: str = ""
    chain: tuple = ()    # a gate's own line: the poly nodes forced to its net


@dataclass
class Grid:
    """Metal1 rows by slots, and the GatPoly nodes that the rows and devices leave room for

    Poly levels run from -1 (the strap below the NMOS row) to len(rows) (the strap above the
    PMOS row). Node keys are (METAL, slot, row) and (POLY, slot, level).
    """
    slots: int
    rows: tuple
    band: int
    poly: set                                    # (slot, level) where GatPoly may lie
    poly_edges: set                              # frozenset pairs of poly (slot, level)
    contacts: set                                # (slot, row) where a gate contact may sit
    forced: dict = field(default_factory=dict)   # poly (slot, level) -> net of a gate line
    forced_edges: dict = field(default_factory=dict)
    poly_y: dict = field(default_factory=dict)   # poly level -> y
    close: float = 0.0                           # poly nodes nearer than this must be one net, joined
    padded_close: float = 0.0                    # the same beside a contact pad
    fills: set = field(default_factory=set)      # (slot, pad level, level) where a pad may merge with a turn
    legal: tuple = None                          # the rule table's rows, to refuse any other

    def __post_init__(self):
        if self.legal is None:
            return
        for y in self.rows:
            if not any(abs(y - row) < 1e-6 for row in self.legal):
                raise RouteError("grid", [], f"no Metal1 row at y = {y:g}: the rows are "
                                 + ", ".join(f"{row:g}" for row in self.legal))

    @property
    def top(self):
        return len(self.rows) - 1

    def metal_edges(self):
        for slot in range(self.slots):
            for row in range(len(self.rows)):
                if slot + 1 < self.slots:
                    yield frozenset(((METAL, slot, row), (METAL, slot + 1, row)))
                if row + 1 < len(self.rows):
                    yield frozenset(((METAL, slot, row), (METAL, slot, row + 1)))

    def all_poly_edges(self):
        for pair in self.poly_edges:
            a, b = sorted(pair)
            yield frozenset(((POLY,) + a, (POLY,) + b))

    def neighbours(self, node):
        """Grid neighbours of a node, by wire or contact"""
        layer, slot, level = node
        if layer == METAL:
            for other in ((slot - 1, level), (slot + 1, level), (slot, level - 1), (slot, level + 1)):
                if 0 <= other[0] < self.slots and 0 <= other[1] < len(self.rows):
                    yield (METAL,) + other
            if (slot, level) in self.contacts:
                yield (POLY, slot, level)
            return
        for pair in self.poly_edges:
            if (slot, level) in pair:
                other = next(iter(pair - {(slot, level)}))
                yield (POLY,) + other
        if (slot, level) in self.contacts:
            yield (METAL, slot, level)

    def close_pairs(self):
        """Poly nodes of one slot so near that they must be one net and joined, with the distance"""
        by_slot = {}
        for slot, level in self.poly:
            by_slot.setdefault(slot, []).append(level)
        for slot, levels in sorted(by_slot.items()):
            levels.sort()
            for a, b in zip(levels, levels[1:]):
                yield slot, a, b, round(self.poly_y[b] - self.poly_y[a], 4)


@dataclass
class NetRoute:
    net: str
    metal: set = field(default_factory=set)       # (slot, row)
    poly: set = field(default_factory=set)        # (slot, level)
    edges: set = field(default_factory=set)       # frozenset node pairs, contacts included
    contacts: set = field(default_factory=set)    # (slot, row) gate contacts
    diffusion: set = field(default_factory=set)   # Contact
    rails: set = field(default_factory=set)       # slots with a strap to the rail
    pin: tuple = None                             # (row, first slot, last slot)


@dataclass
class Routing:
    grid: Grid
    nets: dict
    terminals: list = field(default_factory=list)
    pins: tuple = ()
    status: str = ""


# Net order from the vertical constraint graph
def vertical_constraints(terminals, grid):
    """Net a above net b wherever a's terminal sits higher in one slot"""
    graph = nx.DiGraph()
    by_slot = {}
    for terminal in terminals:
        graph.add_node(terminal.net)
        for node in terminal.nodes:
            slot, height = (node.slot, node.y) if isinstance(node, Contact) else (node[0], grid.poly_y[node[1]])
            by_slot.setdefault(slot, []).append((height, terminal.net))
    for items in by_slot.values():
        for (h1, a), (h2, b) in itertools.combinations(sorted(items), 2):
            if a != b and abs(h1 - h2) > 1e-9:
                graph.add_edge(b, a)
    return graph


def net_order(terminals, grid, pins=()):
    """Nets by a topological sort of the constraint graph, cycles condensed, widest first in a rank"""
    graph = vertical_constraints(terminals, grid)
    for net in pins:
        graph.add_node(net)
    span = {}
    for terminal in terminals:
        for node in terminal.nodes:
            slot = node.slot if isinstance(node, Contact) else node[0]
            low, high = span.get(terminal.net, (slot, slot))
            span[terminal.net] = (min(low, slot), max(high, slot))
    condensed = nx.condensation(graph)
    rank = {}
    for depth, generation in enumerate(nx.topological_generations(condensed)):
        for component in generation:
            for net in condensed.nodes[component]["members"]:
                rank[net] = depth
    return sorted(graph.nodes, key=lambda n: (rank.get(n, 0), -(span.get(n, (0, 0))[1] - span.get(n, (0, 0))[0]), n))


def terminal_span(grid, terminals, net):
    """First and last slot of a net's terminals and gate lines, or None"""
    slots = [node.slot if isinstance(node, Contact) else node[0]
             for terminal in terminals if terminal.net == net for node in terminal.nodes]
    slots += [slot for (slot, _), owner in grid.forced.items() if owner == net]
    return (min(slots), max(slots)) if slots else None


# The exact model
class Model:
    def __init__(self, cell, grid, terminals, pins, pin_length, order, margin):
        self.cell = cell
        self.grid = grid
        self.terminals = terminals
        self.pins = tuple(pins)
        self.pin_length = pin_length
        self.order = order
        self.margin = margin
        self.model = cp_model.CpModel()
        self.use = {}        # (net, node) -> bool
        self.edge = {}       # (net, edge) -> bool
        self.diff = {}       # (net, terminal index, Contact) -> bool
        self.rail = {}       # (net, slot) -> bool
        self.run = {}        # (net, row, first) -> bool

    def window(self, net):
        span = terminal_span(self.grid, self.terminals, net)
        if span is None:
            return 0, self.grid.slots - 1
        low = max(0, span[0] - self.margin)
        high = min(self.grid.slots - 1, span[1] + self.margin)
        if net in self.pins and high - low < self.pin_length:
            high = min(self.grid.slots - 1, low + self.pin_length)
            low = max(0, high - self.pin_length)
        return low, high

    def build(self):
        """The model: nodes, edges and the rules of the drawn shapes, with local links that cuts complete"""
        grid = self.grid
        m = self.model
        self.windows = {net: self.window(net) for net in self.order}
        edges = list(grid.metal_edges()) + list(grid.all_poly_edges())
        edges += [frozenset(((METAL, s, r), (POLY, s, r))) for s, r in sorted(grid.contacts)]
        edges.sort(key=sorted)
        for net in self.order:
            low, high = self.windows[net]
            inside = lambda slot: low <= slot <= high
            for slot in range(low, high + 1):
                for row in range(len(grid.rows)):
                    self.use[net, (METAL, slot, row)] = m.NewBoolVar("")
            for slot, level in sorted(grid.poly):
                owner = grid.forced.get((slot, level))
                if inside(slot) and owner in (None, net):
                    self.use[net, (POLY, slot, level)] = m.NewBoolVar("")
            for pair in edges:
                a, b = sorted(pair)
                if (net, a) in self.use and (net, b) in self.use:
                    var = m.NewBoolVar("")
                    self.edge[net, pair] = var
                    m.AddImplication(var, self.use[net, a])
                    m.AddImplication(var, self.use[net, b])

        # gate lines
        for node, net in grid.forced.items():
            key = (net, (POLY,) + node)
            if key not in self.use:
                raise RouteError(self.cell, [net], f"gate line at slot {node[0]} outside the net's window")
            self.model.Add(self.use[key] == 1)
        for pair, net in grid.forced_edges.items():
            a, b = sorted(pair)
            self.model.Add(self.edge[net, frozenset(((POLY,) + a, (POLY,) + b))] == 1)

        # diffusion contacts, rail straps, pin runs
        for index, terminal in enumerate(self.terminals):
            if terminal.kind != "diff":
                continue
            for option in terminal.nodes:
                node = (METAL, option.slot, option.row)
                var = m.NewBoolVar("")
                self.diff[terminal.net, index, option] = var
                m.AddImplication(var, self.use[terminal.net, node])
        for net in self.order:
            if net not in SUPPLY_RAILS:
                continue
            row = 0 if net == "VSS" else grid.top
            low, high = self.windows[net]
            for slot in range(low, high + 1):
                var = m.NewBoolVar("")
                self.rail[net, slot] = var
                m.AddImplication(var, self.use[net, (METAL, slot, row)])
        for net in self.pins:
            low, high = self.windows[net]
            runs = []
            for row in range(len(grid.rows)):
                for first in range(low, high - self.pin_length + 1):
                    var = m.NewBoolVar("")
                    self.run[net, row, first] = var
                    runs.append(var)
                    for slot in range(first, first + self.pin_length + 1):
                        m.AddImplication(var, self.use[net, (METAL, slot, row)])
                        if slot > first:
                            pair = frozenset(((METAL, slot - 1, row), (METAL, slot, row)))
                            m.AddImplication(var, self.edge[net, pair])
            if not runs:
                raise RouteError(self.cell, [net], "no room for a pin run")
            m.AddExactlyOne(runs)

        self.exclusive()
        self.pads()
        self.blocks()
        self.connect_locally()

    def users(self, node):
        return [(net, self.use[net, node]) for net in self.order if (net, node) in self.use]

    def exclusive(self):
        nodes = {node for _, node in self.use}
        for node in sorted(nodes):
            users = [var for _, var in self.users(node)]
            if len(users) > 1:
                self.model.AddAtMostOne(users)

    def contact_var(self, net, slot, row):
        return self.edge.get((net, frozenset(((METAL, slot, row), (POLY, slot, row)))))

    def pads(self):
        """A contact pad widens its GatPoly, and so does a strap that leaves it"""
        grid = self.grid
        m = self.model
        self.padded = {}
        for slot, level in sorted(grid.poly):
            reasons = []
            for net in self.order:
                here = self.contact_var(net, slot, level) if 0 <= level < len(grid.rows) else None
                if here is not None:
                    reasons.append(here)
                for other in (slot - 1, slot + 1):
                    if (other, level) not in grid.contacts:
                        continue
                    strap = self.edge.get((net, frozenset(((POLY, slot, level), (POLY, other, level)))))
                    there = self.contact_var(net, other, level)
                    if strap is not None and there is not None:
                        both = m.NewBoolVar("")
                        m.AddBoolAnd([strap, there]).OnlyEnforceIf(both)
                        m.AddBoolOr([strap.Not(), there.Not()]).OnlyEnforceIf(both.Not())
                        reasons.append(both)
            if reasons:
                var = m.NewBoolVar("")
                m.AddMaxEquality(var, reasons)
                self.padded[slot, level] = var

        # two pads one row apart leave a notch under Gat.b between them, whatever their nets
        for slot, row in sorted(grid.contacts):
            if (slot, row + 1) in grid.contacts:
                for first in self.order:
                    below = self.contact_var(first, slot, row)
                    for second in self.order:
                        above = self.contact_var(second, slot, row + 1)
                        if below is not None and above is not None:
                            m.AddBoolOr([below.Not(), above.Not()])

        # poly nodes too close for Gat.b must be one net and joined
        for slot, a, b, distance in grid.close_pairs():
            always = distance < grid.close - 1e-9
            if not always and distance >= grid.padded_close - 1e-9:
                continue
            node_a, node_b = (POLY, slot, a), (POLY, slot, b)
            pads = [(None, None)] if always else [(self.padded.get((slot, a)), node_b),
                                                  (self.padded.get((slot, b)), node_a)]
            if all(pad is None for pad, _ in pads) and not always:
                continue
            for net_a, var_a in self.users(node_a):
                for net_b, var_b in self.users(node_b):
                    for pad, beside in pads:
                        if pad is None and not always:
                            continue
                        condition = [var_a.Not(), var_b.Not()] + ([pad.Not()] if pad is not None else [])
                        if net_a != net_b:
                            m.AddBoolOr(condition)
                            continue
                        joined = self.edge.get((net_a, frozenset((node_a, node_b))))
                        m.AddBoolOr(condition + ([joined] if joined is not None else []))
                        if beside is None:
                            continue
                        # beside a pad the net may not turn the way the pad's own strap leaves,
                        # or a notch opens between the two straps
                        pad_node = node_a if beside == node_b else node_b
                        fill = (slot, pad_node[2], beside[2]) in grid.fills
                        for side in (-1, 1):
                            turn = self.edge.get((net_a, frozenset((beside, (POLY, slot + side, beside[2])))))
                            strap = self.edge.get((net_a, frozenset((pad_node, (POLY, slot + side, pad_node[2])))))
                            if turn is None:
                                continue
                            if not fill:
                                m.AddBoolOr(condition + [turn.Not()])
                            elif strap is not None:
                                m.AddBoolOr(condition + [turn.Not(), strap.Not()])

    def blocks(self):
        """Rows that an offset diffusion pad or a pin bar comes too close to"""
        m = self.model
        for (net, index, option), var in self.diff.items():
            for row in option.blocks:
                node = (METAL, option.slot, row)
                for other, use in self.users(node):
                    if other != net:
                        m.AddBoolOr([var.Not(), use.Not()])
                        continue
                    riser = self.edge.get((net, frozenset(((METAL, option.slot, option.row), node))))
                    m.AddBoolOr([var.Not(), use.Not()] + ([riser] if riser is not None else []))
                    # a pad wider than the riser would leave a notch under a run along that row
                    for side in (option.slot - 1, option.slot + 1) if not option.upright else ():
                        along = self.edge.get((net, frozenset((node, (METAL, side, row)))))
                        if along is not None:
                            m.AddBoolOr([var.Not(), along.Not()])
        for (net, row, first), var in self.run.items():
            last = first + self.pin_length
            for side in (row - 1, row + 1):
                if not 0 <= side < len(self.grid.rows):
                    continue
                for slot in range(first - 1, last + 2):
                    node = (METAL, slot, side)
                    for other, use in self.users(node):
                        if other != net:
                            m.AddBoolOr([var.Not(), use.Not()])
                        elif first <= slot <= last:
                            riser = self.edge[net, frozenset(((METAL, slot, row), node))]
                            m.AddBoolOr([var.Not(), use.Not(), riser])
                        else:
                            m.AddBoolOr([var.Not(), use.Not()])
                    # a contact pad there is wider than the riser and would leave a notch under the bar
                    for (owner, index, option), contact in self.diff.items():
                        if owner == net and (option.slot, option.row) == (slot, side):
                            m.AddBoolOr([var.Not(), contact.Not()])
                    gate = self.contact_var(net, slot, side)
                    if gate is not None:
                        m.AddBoolOr([var.Not(), gate.Not()])
                    if slot + 1 <= last + 1:
                        along = self.edge.get((net, frozenset((node, (METAL, slot + 1, side)))))
                        if along is not None:
                            m.AddBoolOr([var.Not(), along.Not()])

    def side_by_side(self):
        """For each slot boundary, the Metal1 node pairs on one row that would meet side by side

        Each pair is (left use, right use, the edge that joins them or None); two nets always
        meet, and one net meets itself unless the edge joins the two nodes.
        """
        grid = self.grid
        for slot in range(grid.slots - 1):
            pairs = []
            for row in range(len(grid.rows)):
                here, there = (METAL, slot, row), (METAL, slot + 1, row)
                for net_a, left in self.users(here):
                    for net_b, right in self.users(there):
                        joined = self.edge.get((net_a, frozenset((here, there)))) if net_a == net_b else None
                        pairs.append((left, right, joined))
            yield slot, pairs

    def connect_locally(self):
        """Each required hub has a link and each used node a link; cuts in the SAT search join the pieces"""
        m = self.model
        self.links = {}      # net -> [(node, node, bool)]
        self.required = {}   # net -> hubs and gate nodes that every routing holds
        for (net, pair), var in self.edge.items():
            a, b = sorted(pair)
            self.links.setdefault(net, []).append((a, b, var))
        for index, terminal in enumerate(self.terminals):
            net = terminal.net
            if terminal.kind == "gate":
                node = (POLY,) + terminal.nodes[0]
                if (net, node) not in self.use:
                    raise RouteError(self.cell, [net], f"gate terminal {node} lies outside the net's grid")
                m.Add(self.use[net, node] == 1)
                # the NMOS and PMOS lines of one column may end on one node, which is one hub
                if node not in self.required.setdefault(net, []):
                    self.required[net].append(node)
                continue
            hub = ("diff", index)
            self.required.setdefault(net, []).append(hub)
            options = []
            for option in terminal.nodes:
                var = self.diff[net, index, option]
                self.links.setdefault(net, []).append((hub, (METAL, option.slot, option.row), var))
                options.append(var)
            # one contact a diffusion, so that no net runs through a diffusion
            m.AddExactlyOne(options)
        for (net, slot), var in sorted(self.rail.items()):
            row = 0 if net == "VSS" else self.grid.top
            self.links.setdefault(net, []).append((("rail", net), (METAL, slot, row), var))
        for (net, row, first), var in sorted(self.run.items()):
            self.links.setdefault(net, []).append((("pin", net), (METAL, first, row), var))
        for net in self.order:
            hubs = [("rail", net)] if net in SUPPLY_RAILS else []
            hubs += [("pin", net)] if net in self.pins else []
            self.required.setdefault(net, []).extend(hubs)
        incident = {}
        for net, links in self.links.items():
            for a, b, var in links:
                incident.setdefault((net, a), []).append(var)
                incident.setdefault((net, b), []).append(var)
        for (net, node), var in sorted(self.use.items(), key=lambda item: (item[0][0], str(item[0][1]))):
            links = incident.get((net, node), [])
            if not links:
                m.Add(var == 0)
            elif len(self.required.get(net, ())) > 1 or node not in self.required.get(net, ()):
                m.AddBoolOr(links).OnlyEnforceIf(var)
        for net, required in self.required.items():
            if len(required) < 2:
                continue
            for hub in required:
                if hub[0] in ("diff", "rail", "pin"):
                    links = incident.get((net, hub), [])
                    if not links:
                        raise RouteError(self.cell, [net], f"terminal {hub} has no way in")
                    m.AddBoolOr(links)

    def read(self, value):
        nets = {net: NetRoute(net) for net in self.order}
        for (net, node), var in self.use.items():
            if value(var):
                (nets[net].metal if node[0] == METAL else nets[net].poly).add(node[1:])
        for (net, pair), var in self.edge.items():
            if value(var):
                nets[net].edges.add(pair)
                kinds = sorted(node[0] for node in pair)
                if kinds == [METAL, POLY]:
                    nets[net].contacts.add(next(iter(pair))[1:])
        for (net, index, option), var in self.diff.items():
            if value(var):
                nets[net].diffusion.add(option)
        for (net, slot), var in self.rail.items():
            if value(var):
                nets[net].rails.add(slot)
        for (net, row, first), var in self.run.items():
            if value(var):
                nets[net].pin = (row, first, first + self.pin_length)
        return Routing(self.grid, nets, list(self.terminals), self.pins)


def padded_nodes(routing):
    """GatPoly nodes drawn at the contact pad's height, with their net: contacts, and straps that leave them"""
    padded = {}
    for net, wire in sorted(routing.nets.items()):
        for slot, row in wire.contacts:
            padded[(slot, row)] = net
            for other in (slot - 1, slot + 1):
                if frozenset(((POLY, slot, row), (POLY, other, row))) in wire.edges:
                    padded[(other, row)] = net
    return padded


def near_pairs(grid, padded):
    """Neighbouring GatPoly nodes of one slot that must be one net and joined if both are held"""
    for slot, a, b, distance in grid.close_pairs():
        if distance < grid.close - 1e-9 or (
                distance < grid.padded_close - 1e-9 and ((slot, a) in padded or (slot, b) in padded)):
            yield slot, a, b, distance


def prepare(grid, terminals, pins):
    order = net_order(terminals, grid, pins)
    for node, net in sorted(grid.forced.items()):
        if net not in order:
            order.append(net)
    return order


def decide(cell_name, grid, terminals, pins, pin_length=2, margin=3, work=500.0, polish=50.0, keep=12):
    """Route with the exact model: routings, a proof that none exists, or a failure as undecided

    A SAT search with connectivity cuts looks for any routing within `work` thousand
    conflicts, and then within `polish` thousand more for routings with fewer slot
    boundaries where Metal1 of two pieces meets side by side. The routing found first and
    the last ones after it, at most `keep`, are returned, so that the caller can keep the
    narrowest drawing.
    """
    order = prepare(grid, terminals, pins)
    local = Model(cell_name, grid, terminals, pins, pin_length, order, margin)
    local.build()
    found = sat.search(local, max(1, round(work * 1000)), round(polish * 1000))
    if found is False:
        raise RouteError(cell_name, order, "the exact model proves that no routing exists on this placement",
                         proved=True)
    if found is None:
        raise RouteError(cell_name, order, f"undecided after {work:g} thousand conflicts")
    routings = [local.read(value) for value in found]
    good = []
    for routing in routings[:1] + routings[1:][-keep + 1:] if keep > 1 else routings[:1]:
        routing.status = "exact"
        problems = check(routing)
        if problems:
            raise RouteError(cell_name, sorted({net for net, _ in problems}),
                             "grid check: " + "; ".join(text for _, text in problems[:4]))
        trimmed = trim(routing)
        good.append(routing if check(trimmed) else trimmed)
    return good


def trim(routing):
    """A copy of the routing without the dead ends that lead to no terminal

    A SAT routing may keep branches that no terminal needs. Each end that is not a gate
    line, a terminal's contact, a rail strap or a pin run is removed until none is left.
    """
    grid = routing.grid
    nets = {}
    for net, wire in routing.nets.items():
        kept = set()
        for slot, level in wire.poly:
            if grid.forced.get((slot, level)) == net:
                kept.add((POLY, slot, level))
        for terminal in routing.terminals:
            if terminal.net == net and terminal.kind == "gate":
                kept.add((POLY,) + terminal.nodes[0])
        kept |= {(METAL, option.slot, option.row) for option in wire.diffusion}
        row = 0 if net == "VSS" else grid.top
        kept |= {(METAL, slot, row) for slot in wire.rails}
        if wire.pin:
            kept |= {(METAL, slot, wire.pin[0]) for slot in range(wire.pin[1], wire.pin[2] + 1)}
        nodes = {(METAL,) + node for node in wire.metal} | {(POLY,) + node for node in wire.poly}
        edges = set(wire.edges)
        while True:
            degree = {node: 0 for node in nodes}
            for pair in edges:
                for node in pair:
                    degree[node] += 1
            ends = sorted(node for node in nodes if node not in kept and degree[node] <= 1)
            if not ends:
                break
            nodes -= set(ends)
            edges = {pair for pair in edges if not pair & set(ends)}
        nets[net] = NetRoute(net, {node[1:] for node in nodes if node[0] == METAL},
                             {node[1:] for node in nodes if node[0] == POLY}, edges,
                             {(slot, row) for slot, row in wire.contacts
                              if frozenset(((METAL, slot, row), (POLY, slot, row))) in edges},
                             set(wire.diffusion), set(wire.rails), wire.pin)
    return Routing(grid, nets, list(routing.terminals), routing.pins, routing.status)


# Grid check, apart from the model
def check(routing):
    """Connectivity, shorts and spacing on the grid; a list of (net, problem)"""
    grid = routing.grid
    problems = []
    owner = {}
    for net, wire in sorted(routing.nets.items()):
        for node in [(METAL,) + n for n in wire.metal] + [(POLY,) + n for n in wire.poly]:
            if node in owner and owner[node] != net:
                problems.append((net, f"{net} and {owner[node]} share {node}"))
            owner[node] = net
    for node, net in grid.forced.items():
        if owner.get((POLY,) + node) != net:
            problems.append((net, f"gate line of {net} at {node} is not held by it"))

    for net, wire in sorted(routing.nets.items()):
        nodes = {(METAL,) + n for n in wire.metal} | {(POLY,) + n for n in wire.poly}
        for node in nodes:
            layer, slot, level = node
            if layer == METAL and not (0 <= slot < grid.slots and 0 <= level < len(grid.rows)):
                problems.append((net, f"{net} holds {node}, off the grid"))
            if layer == POLY and (slot, level) not in grid.poly:
                problems.append((net, f"{net} holds GatPoly at {node}, where none may lie"))
        for pair in wire.edges:
            a, b = tuple(pair)
            if a not in nodes or b not in nodes:
                problems.append((net, f"{net} has an edge {sorted(pair)} off its own nodes"))
            elif b not in set(grid.neighbours(a)):
                problems.append((net, f"{net} has an edge {sorted(pair)} that is not a grid edge"))
        for slot, row in wire.contacts:
            if (slot, row) not in grid.contacts:
                problems.append((net, f"{net} has a gate contact at {(slot, row)}, where none may sit"))
            if (slot, row) not in wire.metal or (slot, row) not in wire.poly:
                problems.append((net, f"{net} has a gate contact at {(slot, row)} off its own nodes"))
        options = {option for terminal in routing.terminals if terminal.net == net and terminal.kind == "diff"
                   for option in terminal.nodes}
        for option in wire.diffusion:
            if option not in options:
                problems.append((net, f"{net} contacts diffusion at slot {option.slot} row {option.row}, "
                                      f"which none of its terminals offers"))
            if (METAL, option.slot, option.row) not in nodes:
                problems.append((net, f"{net} contacts diffusion at {option.slot} without its Metal1"))
            for row in option.blocks:
                node = (METAL, option.slot, row)
                other = owner.get(node)
                joined = frozenset(((METAL, option.slot, option.row), node)) in wire.edges
                along = not option.upright and any(frozenset((node, (METAL, side, row))) in wire.edges
                                                   for side in (option.slot - 1, option.slot + 1))
                if other is not None and (other != net or not joined or along):
                    problems.append((net, f"offset contact of {net} at slot {option.slot} meets {other} on row {row}"))
        row = 0 if net == "VSS" else grid.top
        for slot in wire.rails:
            if net not in SUPPLY_RAILS or (slot, row) not in wire.metal:
                problems.append((net, f"{net} has a rail strap at slot {slot} without a rail or Metal1"))

    # pins and their neighbouring rows
    for net in routing.pins:
        wire = routing.nets.get(net)
        if wire is None or wire.pin is None:
            problems.append((net, f"pin {net} has no run"))
            continue
        row, first, last = wire.pin
        run = [(slot, row) for slot in range(first, last + 1)]
        if not set(run) <= wire.metal:
            problems.append((net, f"pin {net} run is not its own Metal1"))
        beside = {(slot, side) for side in (row - 1, row + 1) if 0 <= side < len(grid.rows)
                  for slot in range(first - 1, last + 2) if 0 <= slot < grid.slots}
        for slot, side in sorted(beside):
            other = owner.get((METAL, slot, side))
            if other is None:
                continue
            riser = frozenset(((METAL, slot, row), (METAL, slot, side))) in wire.edges
            pad = (slot, side) in wire.contacts or any((o.slot, o.row) == (slot, side) for o in wire.diffusion)
            if other != net or not (first <= slot <= last and riser) or pad:
                problems.append((net, f"{other} on row {side} at slot {slot} is too close to pin {net}"))

    # GatPoly spacing within a slot
    held = {(slot, row): net for net, wire in routing.nets.items() for slot, row in wire.contacts}
    for (slot, row), net in sorted(held.items()):
        if (slot, row + 1) in held:
            problems.append((net, f"gate contacts of {net} and {held[slot, row + 1]} at slot {slot} rows {row} "
                                  f"and {row + 1} leave a notch between their pads"))
    padded = padded_nodes(routing)
    for slot, a, b, distance in near_pairs(grid, padded):
        first, second = owner.get((POLY, slot, a)), owner.get((POLY, slot, b))
        if first is None or second is None:
            continue
        edges = routing.nets[first].edges
        joined = frozenset(((POLY, slot, a), (POLY, slot, b))) in edges
        if first != second or not joined:
            problems.append((first, f"GatPoly of {first} and {second} at slot {slot} levels {a}, {b} "
                                    f"are {distance} um apart"))
            continue
        for pad, beside in (((slot, a), b), ((slot, b), a)):
            if pad not in padded or distance < grid.close - 1e-9:
                continue
            node = (POLY, slot, beside)
            pad_node = (POLY,) + pad
            fill = (slot, pad[1], beside) in grid.fills
            if any(frozenset((node, (POLY, slot + side, beside))) in edges and
                   (not fill or frozenset((pad_node, (POLY, slot + side, pad[1]))) in edges) for side in (-1, 1)):
                problems.append((first, f"GatPoly of {first} turns at slot {slot} level {beside} the way "
                                        f"its own pad's strap leaves, {distance} um away"))

    # every terminal of a net in one piece
    for net, wire in sorted(routing.nets.items()):
        graph = nx.Graph()
        graph.add_nodes_from({(METAL,) + n for n in wire.metal} | {(POLY,) + n for n in wire.poly})
        graph.add_edges_from(tuple(pair) for pair in wire.edges)
        ends = []
        for index, terminal in enumerate(routing.terminals):
            if terminal.net != net:
                continue
            if terminal.kind == "gate":
                ends.append((POLY,) + terminal.nodes[0])
                continue
            hub = ("diff", index)
            chosen = [o for o in terminal.nodes if o in wire.diffusion]
            if not chosen:
                problems.append((net, f"{net} leaves a diffusion terminal at slot {terminal.nodes[0].slot} uncontacted"))
            graph.add_edges_from((hub, (METAL, o.slot, o.row)) for o in chosen)
            ends.append(hub)
        if net in SUPPLY_RAILS:
            row = 0 if net == "VSS" else grid.top
            graph.add_edges_from((("rail", net), (METAL, slot, row)) for slot in wire.rails)
            ends.append(("rail", net))
        if wire.pin:
            ends.append((METAL, wire.pin[1], wire.pin[0]))
        for end in ends:
            if end not in graph:
                problems.append((net, f"{net} does not reach its terminal {end}"))
        ends = [end for end in ends if end in graph]
        if ends and not all(nx.has_path(graph, ends[0], end) for end in ends[1:]):
            problems.append((net, f"{net} is not in one piece"))
    return problems
