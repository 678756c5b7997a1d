"""Channel router tests"""

import runpy
from pathlib import Path

import networkx as nx
import pytest

from leakmux import ROOT, rules as rule_table
from leakmux.layout import draw, place, route
from leakmux.netlist import read_cdl

CASES = Path(__file__).parent / "cases" / "route"
POLY = route.POLY


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


@pytest.fixture(scope="module")
def geo(rules):
    return draw.geometry(rules)


def make_grid(rules, geo, slots):
    return route.Grid(slots, rules.tracks(), geo["band"], legal=rules.tracks())


def diff(net, *nodes):
    return route.Terminal(net, tuple(nodes), "diff")


def gate(net, slot):
    return route.Terminal(net, ((slot, POLY),), "gate")


# checks that every correct routing passes
def rail_nodes(routing):
    grid = routing.grid
    return {(slot, grid.n_track if row == "N" else grid.p_track): net
            for (row, slot), net in routing.rails.items()}


def shared_nodes(routing):
    """Nodes that two or more nets hold, rail contacts included"""
    users = {}
    for node, net in rail_nodes(routing).items():
        users.setdefault(node, set()).add(net)
    for net, wire in routing.nets.items():
        for node in wire.nodes:
            users.setdefault(node, set()).add(net)
    return {node: nets for node, nets in users.items() if len(nets) > 1}


def disconnected(routing, terminals):
    """Nets with a terminal that is missing or not in one piece with the others"""
    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal.net, []).append(terminal)
    bad = set()
    for net, items in by_net.items():
        wire = routing.nets.get(net)
        if wire is None:
            bad.add(net)
            continue
        graph = nx.Graph()
        graph.add_nodes_from(wire.nodes)
        graph.add_edges_from(tuple(edge) for edge in wire.edges)
        chosen = []
        for terminal in items:
            if terminal.kind == "gate":
                hits = [node for node in terminal.nodes if node in wire.nodes]
            else:
                hits = [node for node in terminal.nodes if node in wire.diffusion]
            if not hits:
                bad.add(net)
                break
            chosen.append(hits[0])
        else:
            if not all(nx.has_path(graph, chosen[0], node) for node in chosen[1:]):
                bad.add(net)
    return sorted(bad)


def off_grid(routing):
    """Edges that are not grid edges or whose ends are not the net's own nodes"""
    grid = routing.grid
    bad = []
    for net, wire in routing.nets.items():
        for edge in wire.edges:
            a, b = tuple(edge)
            neighbours = {other for other, _, _ in grid.neighbours(a)}
            if b not in neighbours or a not in wire.nodes or b not in wire.nodes:
                bad.append((net, a, b))
    return bad


def check_routing(routing, terminals, pins=()):
    assert shared_nodes(routing) == {}
    assert disconnected(routing, terminals) == []
    assert off_grid(routing) == []
    for net in pins:
        track, first, last = routing.nets[net].pin
        assert {(slot, track) for slot in range(first, last + 1)} <= routing.nets[net].nodes


# crossings between two nets
def poly_cover(placement, routing, net):
    """(slot, track) places under the net's GatPoly: its gate lines and its band straps"""
    grid = routing.grid
    top = len(grid.tracks) - 1
    cover = set()
    for (row, slot), device in placement.gates.items():
        if device.gate != net:
            continue
        low, high = (0, grid.band) if row == "N" else (grid.band, top)
        cover |= {(slot, track) for track in range(low, high + 1)}
    wire = routing.nets.get(net)
    if wire:
        cover |= {(slot, grid.band) for slot, level in wire.nodes if level == POLY}
    return cover


def crossings(placement, routing, a, b):
    """Places where one net's Metal1 passes over the other's GatPoly"""
    found = []
    for upper, lower in ((a, b), (b, a)):
        metal = {node for node in routing.nets[upper].nodes if node[1] != POLY}
        found += [(upper, lower, node) for node in sorted(metal & poly_cover(placement, routing, lower))]
    return found


def row_ends(placement, routing):
    """Slots where each net reaches the NMOS row (bottom) and the PMOS row (top)"""
    grid = routing.grid
    ends = {}
    for (row, slot), device in placement.gates.items():
        ends.setdefault(device.gate, ({}, {}))
        ends[device.gate][0 if row == "N" else 1][slot] = True
    for net, wire in routing.nets.items():
        for slot, track in wire.diffusion:
            ends.setdefault(net, ({}, {}))
            ends[net][0 if track == grid.n_track else 1][slot] = True
    return {net: (set(bottom), set(top)) for net, (bottom, top) in ends.items()}


def must_cross(placement, routing):
    """Net pairs whose row ends interleave: a bottom-to-top path of each must meet the other's"""
    ends = row_ends(placement, routing)
    pairs = []
    nets = sorted(ends)
    for k, a in enumerate(nets):
        for b in nets[k + 1:]:
            (a_bottom, a_top), (b_bottom, b_top) = ends[a], ends[b]
            if any((x < y) != (u < v) and x != y and u != v
                   for x in a_bottom for y in b_bottom for u in a_top for v in b_top):
                pairs.append((a, b))
    return pairs


# the checks themselves
def test_shared_node_is_flagged(rules, geo):
    grid = make_grid(rules, geo, 3)
    a = route.NetRoute("a", {(0, 1), (1, 1)}, {frozenset(((0, 1), (1, 1)))}, set(), {(0, 1)})
    b = route.NetRoute("b", {(1, 1), (2, 1)}, {frozenset(((1, 1), (2, 1)))}, set(), {(2, 1)})
    routing = route.Routing(grid, {"a": a, "b": b}, {})
    assert shared_nodes(routing) == {(1, 1): {"a", "b"}}


def test_rail_contact_taken_by_a_net_is_flagged(rules, geo):
    grid = make_grid(rules, geo, 3)
    a = route.NetRoute("a", {(0, 0), (1, 0)}, {frozenset(((0, 0), (1, 0)))}, set(), {(0, 0)})
    routing = route.Routing(grid, {"a": a}, {("N", 1): "VSS"})
    assert shared_nodes(routing) == {(1, 0): {"a", "VSS"}}


def test_disconnected_net_is_flagged(rules, geo):
    grid = make_grid(rules, geo, 4)
    terminals = [diff("a", (0, 0)), diff("a", (3, 0))]
    broken = route.NetRoute("a", {(0, 0), (1, 0), (3, 0)}, {frozenset(((0, 0), (1, 0)))}, set(),
                            {(0, 0), (3, 0)})
    assert disconnected(route.Routing(grid, {"a": broken}, {}), terminals) == ["a"]
    missing = route.NetRoute("a", {(0, 0), (1, 0)}, {frozenset(((0, 0), (1, 0)))}, set(), {(0, 0)})
    assert disconnected(route.Routing(grid, {"a": missing}, {}), terminals) == ["a"]
    whole = route.NetRoute("a", {(s, 0) for s in range(4)},
                           {frozenset(((s, 0), (s + 1, 0))) for s in range(3)}, set(), {(0, 0), (3, 0)})
    assert disconnected(route.Routing(grid, {"a": whole}, {}), terminals) == []


def test_edge_off_the_grid_is_flagged(rules, geo):
    grid = make_grid(rules, geo, 4)
    jump = route.NetRoute("a", {(0, 0), (2, 0)}, {frozenset(((0, 0), (2, 0)))}, set(), {(0, 0), (2, 0)})
    bad = off_grid(route.Routing(grid, {"a": jump}, {}))
    assert len(bad) == 1 and set(bad[0][1:]) == {(0, 0), (2, 0)}


# small channels with known answers
def test_two_terminals_on_one_track_take_the_straight_run(rules, geo):
    grid = make_grid(rules, geo, 7)
    terminals = [diff("a", (1, grid.n_track)), diff("a", (5, grid.n_track))]
    routing = route.route("lm_case", grid, terminals, [], {})
    wire = routing.nets["a"]
    assert wire.nodes == {(slot, grid.n_track) for slot in range(1, 6)}
    assert wire.edges == {frozenset(((slot, 0), (slot + 1, 0))) for slot in range(1, 5)}
    assert wire.diffusion == {(1, 0), (5, 0)}
    assert wire.contacts == set()
    check_routing(routing, terminals)


def test_nets_in_separate_slots_share_nothing(rules, geo):
    grid = make_grid(rules, geo, 5)
    top = grid.p_track
    terminals = [diff("a", (1, 0)), diff("a", (1, top)), diff("b", (3, 0)), diff("b", (3, top))]
    routing = route.route("lm_case", grid, terminals, [], {})
    assert routing.nets["a"].nodes == {(1, track) for track in range(top + 1)}
    assert routing.nets["b"].nodes == {(3, track) for track in range(top + 1)}
    assert not routing.nets["a"].nodes & routing.nets["b"].nodes
    check_routing(routing, terminals)


def test_gate_net_crosses_a_column_in_poly(rules, geo):
    # a reaches both sides of b's N-to-P column only under it, in GatPoly
    grid = make_grid(rules, geo, 3)
    terminals = [gate("a", 0), gate("a", 2), diff("b", (1, 0)), diff("b", (1, grid.p_track))]
    routing = route.route("lm_case", grid, terminals, [], {})
    check_routing(routing, terminals)
    a, b = routing.nets["a"], routing.nets["b"]
    straps = [edge for edge in a.edges if all(node[1] == POLY for node in edge)]
    assert straps
    assert (1, POLY) in a.nodes
    under = [slot for slot, level in a.nodes if level == POLY and (slot, grid.band) in b.nodes]
    assert under, "no GatPoly of a lies under b's Metal1 on the band track"


# the mux2 select crossing
@pytest.fixture(scope="module")
def mux2(rules, geo):
    cell = read_cdl(ROOT / "cells" / "lm_mux2_1.cdl")
    call = runpy.run_path(str(ROOT / "cells" / "lm_mux2_1.py"))["CALL"]
    placement = place.from_sticks(cell, call["order"])
    grid, terminals, rails, pins = draw.terminals(cell, placement, geo)
    routing = route.route(cell.name, grid, terminals, pins, rails, call.get("nets"))
    return cell, placement, terminals, pins, routing


def test_mux2_routes_with_select_and_inverse_connected(mux2):
    cell, placement, terminals, pins, routing = mux2
    assert set(routing.nets) == {"A0", "A1", "S", "X", "mid", "sb"}
    check_routing(routing, terminals, pins)
    for net in ("S", "sb"):
        slots = {slot for (row, slot), device in placement.gates.items() if device.gate == net}
        assert {(slot, POLY) for slot in slots} <= routing.nets[net].nodes
        print(f"{net}: gates at slots {sorted(slots)}, {len(routing.nets[net].nodes)} nodes")


def test_mux2_select_crossing(mux2):
    cell, placement, terminals, pins, routing = mux2
    pairs = must_cross(placement, routing)
    print("interleaved pairs:", pairs)

    # sb's gates lie on both sides of S's gate and of mid's N-to-P connection
    assert ("S", "sb") in pairs
    assert ("mid", "sb") in pairs

    # every such pair meets only as Metal1 over GatPoly
    for a, b in pairs:
        found = crossings(placement, routing, a, b)
        print(f"{a} x {b}:", found)
        assert found, f"{a} and {b} must cross but neither passes over the other's GatPoly"


# a cross-coupled pair
@pytest.fixture(scope="module")
def latch():
    return read_cdl(CASES / "lm_latch_core.cdl")


def test_cross_coupled_pair_is_laid_out(rules, geo, latch):
    layout = draw.generate(rules, latch)
    assert layout.name == "lm_latch_core"
    assert layout.width > 0
    assert {"q", "qb"} <= set(layout.pins)
    placed = {device.name for device in layout.placement.gates.values()}
    assert placed == {"MN1", "MN2", "MP1", "MP2"}
    grid, terminals, rails, pins = draw.terminals(latch, layout.placement, geo)
    check_routing(layout.routing, terminals, pins)
    for net in ("q", "qb"):
        assert net in layout.routing.nets
    for a, b in must_cross(layout.placement, layout.routing):
        assert crossings(layout.placement, layout.routing, a, b)


def test_cross_coupled_pair_routes_at_grid_level(geo, latch):
    placement = place.candidates(latch)[0]
    grid, terminals, rails, pins = draw.terminals(latch, placement, geo)
    routing = route.route(latch.name, grid, terminals, pins, rails)
    check_routing(routing, terminals, pins)
    assert disconnected(routing, terminals) == []
    assert set(routing.nets) == {"q", "qb"}


def latch_with_reversed_outputs(rules, geo):
    """N row MN1:qb MN2:q, P row MP2:q MP1:qb, so q and qb reach the rows in opposite order"""
    grid = make_grid(rules, geo, 7)
    top = grid.p_track
    terminals = [gate("qb", 1), gate("q", 3), gate("qb", 5),
                 diff("q", (0, 0)), diff("qb", (4, 0)), diff("qb", (2, top)), diff("q", (6, top))]
    rails = {("N", 2): "VSS", ("P", 4): "VDD"}
    return grid, terminals, rails


def test_cross_coupled_pair_with_reversed_outputs_has_a_poly_crossing(rules, geo):
    grid, terminals, rails = latch_with_reversed_outputs(rules, geo)

    # show that an answer exists: qb passes over q's gate, q runs under it in GatPoly
    q_nodes = [(0, 0), (0, 1), (1, 1), (2, 1), (2, 2), (2, POLY), (3, POLY), (4, POLY), (4, 2),
               (4, 3), (4, 4), (5, 4), (6, 4), (6, 5)]
    qb_nodes = [(4, 0), (4, 1), (3, 1), (3, 2), (3, 3), (2, 3), (2, 4), (2, 5)]
    qb_left = [(1, POLY), (1, 2), (1, 3), (2, 3)]
    qb_right = [(5, POLY), (5, 2), (5, 1), (4, 1)]

    def wire(net, paths, diffusion):
        nodes = {node for path in paths for node in path}
        edges = {frozenset(pair) for path in paths for pair in zip(path, path[1:])}
        return route.NetRoute(net, nodes, edges, set(), diffusion)

    answer = route.Routing(grid, {
        "q": wire("q", [q_nodes], {(0, 0), (6, 5)}),
        "qb": wire("qb", [qb_nodes, qb_left, qb_right], {(4, 0), (2, 5)}),
    }, rails)
    check_routing(answer, terminals)

    # the router must find one too
    routing = route.route("lm_latch_core", grid, terminals, [], rails)
    check_routing(routing, terminals)


# trunks on illegal tracks
@pytest.mark.parametrize("y", [0.42, 3.36, 1.0])
def test_trunk_off_the_legal_tracks_is_refused(rules, geo, y):
    legal = rules.tracks()
    assert all(abs(y - track) > 1e-6 for track in legal)
    with pytest.raises(route.RouteError) as caught:
        route.Grid(4, tuple(sorted((y,) + tuple(legal))), geo["band"], legal=legal)
    assert f"y = {y}" in str(caught.value)
    print(caught.value)


def test_legal_tracks_are_accepted(rules, geo):
    legal = rules.tracks()
    assert len(legal) == 6 and min(legal) == pytest.approx(0.84) and max(legal) == pytest.approx(2.94)
    grid = route.Grid(4, tuple(legal), geo["band"], legal=legal)
    assert grid.tracks == tuple(legal)
    assert grid.p_track == len(legal) - 1


# channel capacity
def reversed_channel(rules, geo, nets, slots):
    """Net k from the NMOS row at slot k to the PMOS row at the mirrored slot"""
    grid = make_grid(rules, geo, slots)
    terminals = []
    for k in range(nets):
        terminals.append(diff(f"n{k}", (k, grid.n_track)))
        terminals.append(diff(f"n{k}", (slots - 1 - k, grid.p_track)))
    return grid, terminals


def test_overfull_channel_fails_naming_cell_and_nets(rules, geo):
    # three mutually crossing nets in three slots have no answer: one GatPoly line, no spare column
    grid, terminals = reversed_channel(rules, geo, 3, 3)
    with pytest.raises(route.RouteError) as caught:
        route.route("lm_overfull", grid, terminals, [], {})
    error = caught.value
    print(error)
    assert "lm_overfull" in str(error)
    assert error.nets
    assert set(error.nets) <= {"n0", "n1", "n2"}
    for net in error.nets:
        assert net in str(error)


def test_two_nets_crossing_in_two_slots_fail(rules, geo):
    grid, terminals = reversed_channel(rules, geo, 2, 2)
    with pytest.raises(route.RouteError) as caught:
        route.route("lm_overfull", grid, terminals, [], {})
    assert "lm_overfull" in str(caught.value) and caught.value.nets


def test_channel_one_net_inside_the_limit_routes(rules, geo):
    grid, terminals = reversed_channel(rules, geo, 2, 3)
    routing = route.route("lm_overfull", grid, terminals, [], {})
    check_routing(routing, terminals)
    assert set(routing.nets) == {"n0", "n1"}


# stick orders that the placer refuses
MUX2_N = "X MN5:mid VSS MN1:A0 n0 MN2:sb mid MN4:S n1 MN3:A1 VSS MN0:S sb"
MUX2_P = "X MP5:mid VDD MP1:A0 p0 MP2:S mid MP4:sb p1 MP3:A1 VDD MP0:S sb"


@pytest.fixture(scope="module")
def mux2_cell():
    return read_cdl(ROOT / "cells" / "lm_mux2_1.cdl")


def test_mux2_sticks_place(mux2_cell):
    placement = place.from_sticks(mux2_cell, {"N": MUX2_N, "P": MUX2_P})
    names = {device.name for device in placement.gates.values()}
    assert names == {device.name for device in mux2_cell.devices}
    assert all(slot % 2 == 1 for _, slot in placement.gates)


@pytest.mark.parametrize("sticks, words", [
    ({"N": MUX2_N.replace("MN3:A1", "MN1:A1"), "P": MUX2_P}, ["MN1", "twice"]),
    ({"N": MUX2_N.replace("MN3:A1", "MN9:A1"), "P": MUX2_P}, ["MN9", "lacks"]),
    ({"N": MUX2_N}, ["no P row"]),
    ({"N": MUX2_N.replace(" MN0:S sb", ""), "P": MUX2_P}, ["leaves out", "MN0"]),
    ({"N": MUX2_N.replace("MN0:S", "MN0"), "P": MUX2_P}, ["'MN0'", "DEVICE:GATE"]),
    ({"N": MUX2_N.replace("MN0:S", "MN0:"), "P": MUX2_P}, ["'MN0:'", "DEVICE:GATE"]),
    ({"N": MUX2_N.replace(" sb", ""), "P": MUX2_P}, ["island", "net DEVICE:GATE net"]),
    ({"N": MUX2_N.replace("MN0:S", "MP0:S"), "P": MUX2_P.replace("MP0:S", "MN0:S")}, ["MP0", "N row"]),
], ids=["named-twice", "not-in-schematic", "row-left-out", "device-left-out", "no-colon", "no-gate",
        "short-island", "wrong-row"])
def test_bad_sticks_are_refused(mux2_cell, sticks, words):
    with pytest.raises(place.PlacementError) as caught:
        place.from_sticks(mux2_cell, sticks)
    message = str(caught.value)
    print(message)
    assert message.startswith("lm_mux2_1: ")
    for word in words:
        assert word in message
