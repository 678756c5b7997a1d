"""Channel router"""

import heapq
import itertools
from dataclasses import dataclass, field

import networkx as nx


POLY = "b"


def node_key(node):
    return (node[0], 99 if node[1] == POLY else node[1])


class RouteError(RuntimeError):
    def __init__(self, cell, nets, reason=""):
        self.cell = cell
        self.nets = sorted(nets)
        text = f"{cell}: cannot route nets {', '.join(self.nets)}"
        super().__init__(text + (f" ({reason})" if reason else ""))


@dataclass
class Grid:
    """Slots by Metal1 tracks, plus one GatPoly node per slot at the band track"""
    slots: int
    tracks: tuple            # y of each legal track, bottom to top
    band: int                # index of the track that holds gate contacts
    n_track: int = 0         # where NMOS diffusion contacts sit
    p_track: int = -1        # where PMOS diffusion contacts sit
    legal: tuple = None      # the rule table's legal tracks

    def __post_init__(self):
        if self.legal is not None:
            for y in self.tracks:
                if not any(abs(y - legal) < 1e-6 for legal in self.legal):
                    raise RouteError("grid", [], f"no trunk at y = {y}: legal Metal1 tracks are "
                                     + ", ".join(f"{t:g}" for t in self.legal))
        if self.p_track < 0:
            self.p_track = len(self.tracks) - 1

    def neighbours(self, node):
        slot, level = node
        if level == POLY:
            if slot > 0:
                yield (slot - 1, POLY), 1.5, "poly"
            if slot < self.slots - 1:
                yield (slot + 1, POLY), 1.5, "poly"
            yield (slot, self.band), 2.0, "contact"
            return
        if slot > 0:
            yield (slot - 1, level), 1.0, "m1"
        if slot < self.slots - 1:
            yield (slot + 1, level), 1.0, "m1"
        if level > 0:
            yield (slot, level - 1), 1.0, "m1"
        if level < len(self.tracks) - 1:
            yield (slot, level + 1), 1.0, "m1"
        if level == self.band:
            yield (slot, POLY), 2.0, "contact"


@dataclass
class Terminal:
    net: str
    nodes: tuple             # any one of these will do
    kind: str                # "gate", "diff"


@dataclass
class NetRoute:
    net: str
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)      # frozenset pairs of nodes
    contacts: set = field(default_factory=set)   # slots with a GatPoly contact
    diffusion: set = field(default_factory=set)  # (slot, track) where a diffusion contact sits
    pin: tuple = None                            # (track, first slot, last slot)


@dataclass
class Routing:
    grid: Grid
    nets: dict               # net -> NetRoute
    rails: dict              # (row, slot) -> rail net


def vertical_constraints(terminals, grid):
    """Net a above net b wherever a's terminal is nearer the top at one slot"""
    graph = nx.DiGraph()
    by_slot = {}
    for terminal in terminals:
        graph.add_node(terminal.net)
        for slot, level in terminal.nodes:
            height = len(grid.tracks) if level == POLY else level
            by_slot.setdefault(slot, []).append((height, terminal.net))
    for items in by_slot.values():
        # sorted by height, so b sits above a wherever the heights differ
        for (h1, a), (h2, b) in itertools.combinations(sorted(items), 2):
            if a != b and h1 != h2:
                graph.add_edge(b, a)
    return graph


def net_order(terminals, grid):
    """Nets by a topological sort of the constraint graph, cycles condensed"""
    graph = vertical_constraints(terminals, grid)
    span = {}
    for terminal in terminals:
        for slot, _ in terminal.nodes:
            low, high = span.get(terminal.net, (slot, slot))
            span[terminal.net] = (min(low, slot), max(high, slot))
    condensed = nx.condensation(graph)
    rank = {}
    for depth, generation in enumerate(nx.topological_generations(condensed)):
        for component in generation:
            for net in condensed.nodes[component]["members"]:
                rank[net] = depth
    nets = sorted(span, key=lambda n: (rank.get(n, 0), -(span[n][1] - span[n][0]), n))
    return nets


class Router:
    def __init__(self, cell_name, grid, terminals, pins, rails, pin_length=2, weights=(8.0, 2.0)):
        self.cell = cell_name
        self.pin_length = pin_length
        self.claim_cost, self.band_cost = weights
        self.grid = grid
        self.terminals = {}
        for terminal in terminals:
            self.terminals.setdefault(terminal.net, []).append(terminal)
        self.pins = set(pins)
        self.rails = rails
        self.claims = self.claimed()

    def claimed(self):
        """Nodes another net will want: band nodes over gates, contact places of diffusion"""
        claims = {}
        for net, items in self.terminals.items():
            for terminal in items:
                if terminal.kind == "gate":
                    slot = terminal.nodes[0][0]
                    claims.setdefault((slot, self.grid.band), set()).add(net)
                else:
                    for node in terminal.nodes:
                        claims.setdefault(node, set()).add(net)
        return claims

    def penalty(self, node, net):
        """Keep off what other nets need, and off the band track, whose pads are wide"""
        others = self.claims.get(node, set()) - {net}
        cost = self.claim_cost if others else 0.0
        if node[1] == self.grid.band and node not in self.claims:
            cost += self.band_cost
        return cost

    def held(self):
        """Nodes fixed before routing: gate band nodes, rail contacts, diffusion with one place"""
        owner = {}
        for net, items in self.terminals.items():
            for terminal in items:
                if terminal.kind == "gate":
                    owner[terminal.nodes[0]] = net
        for (row, slot), net in self.rails.items():
            owner[(slot, self.grid.n_track if row == "N" else self.grid.p_track)] = net
        for net, items in self.terminals.items():
            for terminal in items:
                if terminal.kind == "diff" and len(terminal.nodes) == 1:
                    node = terminal.nodes[0]
                    if owner.get(node, net) != net:
                        raise RouteError(self.cell, [net, owner[node]], f"both need {node}")
                    owner[node] = net
        return owner

    def run(self, order, rounds=100):
        """Negotiated congestion: nets may share nodes at a price that grows until none do"""
        owner = self.held()
        history = {}
        usage = {}
        routes = {}
        for number in range(rounds):
            pressure = 0.5 * (1.1 ** number)
            for net in order:
                if net in routes:
                    for node in routes[net].nodes:
                        usage[node] -= 1
                route = self.route_net(net, owner, usage, history, pressure)
                if route is None:
                    return routes, net
                routes[net] = route
                for node in route.nodes:
                    usage[node] = usage.get(node, 0) + 1
            shared = [node for node, count in usage.items() if count > 1]
            if not shared:
                return routes, None
            for node in shared:
                history[node] = history.get(node, 0.0) + 1.0
        counts = {}
        for net, route in routes.items():
            for node in route.nodes:
                if usage.get(node, 0) > 1:
                    counts[net] = counts.get(net, 0) + 1
        return routes, max(sorted(counts), key=lambda n: counts[n]) if counts else order[-1]

    def allowed(self, node, net, owner):
        return owner.get(node, net) == net

    def cost(self, node, net, usage, history, pressure, mine):
        if node in mine:
            return 0.0
        extra = self.penalty(node, net) + history.get(node, 0.0)
        return extra + pressure * usage.get(node, 0)

    def search(self, sources, targets, net, owner, usage, history, pressure, mine):
        """Cheapest path from any source node to any target node"""
        targets = set(targets)
        heap = []
        counter = itertools.count()
        best = {}
        previous = {}
        for node in sorted(sources, key=node_key):
            best[node] = 0.0
            heapq.heappush(heap, (0.0, next(counter), node))
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost > best.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return cost, path[::-1]
            for other, step, _ in self.grid.neighbours(node):
                if not self.allowed(other, net, owner):
                    continue
                total = cost + step + self.cost(other, net, usage, history, pressure, mine)
                if total < best.get(other, float("inf")) - 1e-9:
                    best[other] = total
                    previous[other] = node
                    heapq.heappush(heap, (total, next(counter), other))
        return None

    def route_net(self, net, owner, usage, history, pressure):
        items = sorted(self.terminals[net], key=lambda t: (len(t.nodes), [node_key(n) for n in t.nodes]))
        route = NetRoute(net)
        first = items[0]
        start = first.nodes[len(first.nodes) // 2] if len(first.nodes) > 1 else first.nodes[0]
        route.nodes.add(start)
        if first.kind == "diff":
            route.diffusion.add(start)
        rest = items[1:]
        while rest:
            best = None
            for terminal in rest:
                found = self.search(route.nodes, terminal.nodes, net, owner, usage, history, pressure, route.nodes)
                if found and (best is None or found[0] < best[0][0] - 1e-9):
                    best = (found, terminal)
            if best is None:
                return None
            (cost, path), terminal = best
            rest.remove(terminal)
            self.add_path(route, path)
            if terminal.kind == "diff":
                route.diffusion.add(path[-1])
        if net in self.pins and not self.add_pin(route, owner, usage, history, pressure, self.pin_length):
            return None
        return route

    def add_path(self, route, path):
        for a, b in zip(path, path[1:]):
            route.edges.add(frozenset((a, b)))
            if POLY in (a[1], b[1]) and a[1] != b[1]:
                route.contacts.add(a[0])
        route.nodes |= set(path)

    def add_pin(self, route, owner, usage, history, pressure, length=2):
        """Metal1 for a pin: a run over `length` slot steps (the drawing then finds room for a Via1 bar)"""
        best = None
        for track in range(len(self.grid.tracks)):
            for first in range(0, self.grid.slots - length):
                run = [(first + k, track) for k in range(length + 1)]
                if not all(self.allowed(node, route.net, owner) for node in run):
                    continue
                price = sum(self.cost(node, route.net, usage, history, pressure, route.nodes) for node in run)
                if any(node in route.nodes for node in run):
                    cost, path = 0.0, []
                else:
                    found = self.search(route.nodes, run, route.net, owner, usage, history, pressure, route.nodes)
                    if not found:
                        continue
                    cost, path = found
                key = (cost + price + (1.0 if track == self.grid.band else 0.0), first, track)
                if best is None or key < best[0]:
                    best = (key, run, path, track, first)
        if best is None:
            return False
        _, run, path, track, first = best
        if path:
            self.add_path(route, path)
        self.add_path(route, run)
        route.pin = (track, first, first + length)
        return True


# Node prices tried in turn: the first keeps nets off each other's contacts and off the band
# track; the later ones let a net cross another's gate column in Metal1 while that net runs
# under it in GatPoly, which the first price can make too dear to find.
WEIGHTS = ((8.0, 2.0), (1.0, 1.0), (0.0, 0.0))


def route(cell_name, grid, terminals, pins, rails, order=None, attempts=24, pin_length=2):
    """Route every net; on a failure try other net orders and node prices, up to a count"""
    topological = net_order(terminals, grid)
    if order and sorted(order) != sorted(topological):
        raise RouteError(cell_name, set(order) ^ set(topological), "the given net order names other nets")
    first = list(order) if order else topological
    if order:
        # a stated order is tried alone, so that a call that no longer routes fails fast
        attempts = 1
    failures = {}
    tried = 0
    for weights in WEIGHTS:
        router = Router(cell_name, grid, terminals, pins, rails, pin_length, weights)
        queue = itertools.chain([first], (list(p) for p in itertools.permutations(first)))
        seen = set()
        for candidate in queue:
            if len(seen) >= attempts:
                break
            key = tuple(candidate)
            if key in seen:
                continue
            seen.add(key)
            tried += 1
            routes, failed = router.run(candidate)
            if failed is None:
                return Routing(grid, routes, dict(rails))
            failures[failed] = failures.get(failed, 0) + 1
    left = sorted(failures, key=lambda n: -failures[n])
    raise RouteError(cell_name, left, f"no free path in {tried} tries of net order and node price")
