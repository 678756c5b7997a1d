"""Cell router tests"""

import time
from pathlib import Path

import networkx as nx
import pytest

from leakmux import ROOT
from leakmux.layout import draw, place, route
from leakmux.netlist import read_cdl

CASES = Path(__file__).parent / "cases" / "route"
METAL, POLY = route.METAL, route.POLY


# hand-made grids on the rule table's rows
def hand_grid(rules, geo, slots, poly, contacts=(), forced=None):
    """A grid with GatPoly at the given (slot, level) nodes, joined to their neighbours"""
    rows = rules.rows()
    poly = set(poly)
    edges = set()
    for slot, level in poly:
        for other in ((slot + 1, level), (slot, level + 1)):
            if other in poly:
                edges.add(frozenset(((slot, level), other)))
    forced = forced or {}
    forced_edges = {}
    for pair in edges:
        a, b = sorted(pair)
        if a[0] == b[0] and forced.get(a) is not None and forced.get(a) == forced.get(b):
            forced_edges[pair] = forced[a]
    poly_y = {-1: geo["low_strap"], len(rows): geo["high_strap"]}
    poly_y.update(enumerate(rows))
    strap = rules.Gat.a / 2
    pad = rules.Cnt.a / 2 + rules.Cnt.d
    return route.Grid(slots, rows, geo["band"], poly, edges, set(contacts), dict(forced), forced_edges,
                      poly_y, close=round(rules.Gat.a + rules.Gat.b, 4),
                      padded_close=round(pad + strap + rules.Gat.b, 4), legal=rules.rows())


def diff(rules, net, slot, row):
    """A diffusion terminal with one contact, on its row"""
    return route.Terminal(net, "diff", (route.Contact(slot, row, rules.rows()[row]),), f"{net}@{slot}")


def gate(net, slot, levels, name):
    chain = tuple((slot, level) for level in levels)
    return route.Terminal(net, "gate", (chain[-1],), name, chain)


def line(layer, nodes):
    """Edges along a path of (slot, level) nodes on one layer"""
    return {frozenset(((layer,) + a, (layer,) + b)) for a, b in zip(nodes, nodes[1:])}


def problems_of(routing):
    problems = route.check(routing)
    for net, text in problems:
        print(f"  {net}: {text}")
    return problems


# the grid check on planted faults
def checked_routing(rules, geo):
    """Gate net g from its line in slot 1 through a pad to a pin run, gate net k in slot 3, diffusion net d on row 0"""
    band = geo["band"]
    g_line = [(1, level) for level in range(3)]
    k_line = [(3, level) for level in range(3)]
    forced = {node: "g" for node in g_line} | {node: "k" for node in k_line}
    poly = {(slot, level) for slot in (1, 3) for level in range(len(rules.rows()))}
    grid = hand_grid(rules, geo, 5, poly, {(1, band), (3, band)}, forced)

    run = [(slot, band) for slot in range(1, 4)]
    g = route.NetRoute("g", metal=set(run), poly=set(g_line) | {(1, band)}, contacts={(1, band)},
                       pin=(band, 1, 3))
    g.edges = line(POLY, g_line + [(1, band)]) | line(METAL, run)
    g.edges.add(frozenset(((POLY, 1, band), (METAL, 1, band))))
    k = route.NetRoute("k", poly=set(k_line), edges=line(POLY, k_line))
    row = [(slot, 0) for slot in range(5)]
    left, right = diff(rules, "d", 0, 0), diff(rules, "d", 4, 0)
    d = route.NetRoute("d", metal=set(row), edges=line(METAL, row), diffusion={left.nodes[0], right.nodes[0]})

    terminals = [gate("g", 1, range(3), "MN0"), gate("k", 3, range(3), "MN1"), left, right]
    return route.Routing(grid, {"g": g, "k": k, "d": d}, terminals, ("g",))


def plant_net(routing, net, metal=(), poly=()):
    routing.nets[net] = route.NetRoute(net, metal=set(metal), poly=set(poly))
    for slot, level in poly:
        routing.terminals.append(route.Terminal(net, "gate", ((slot, level),), f"M{net}"))


def share_node(routing):
    routing.nets["d"].metal.add((2, 3))


def split_net(routing):
    routing.nets["d"].edges.discard(frozenset(((METAL, 2, 0), (METAL, 3, 0))))


def jump_edge(routing):
    routing.nets["d"].edges.add(frozenset(((METAL, 0, 0), (METAL, 2, 0))))


def drop_gate_line(routing):
    wire = routing.nets["g"]
    wire.poly.discard((1, 0))
    wire.edges.discard(frozenset(((POLY, 1, 0), (POLY, 1, 1))))


def poly_beside_pad(routing):
    plant_net(routing, "h", poly=[(1, 4)])


def metal_beside_pin(routing):
    plant_net(routing, "e", metal=[(2, 4)])


def drop_contact(routing):
    wire = routing.nets["d"]
    wire.diffusion = {option for option in wire.diffusion if option.slot != 4}


def unoffered_contact(routing):
    routing.nets["d"].diffusion.add(route.Contact(2, 0, 0.8))


def contact_off_own_nodes(routing):
    routing.nets["d"].contacts.add((4, 3))


def run_beside_offset_pad(routing):
    # d's contact at slot 4 moves off row 0 and blocks row 1, and d then runs along row 1
    wire = routing.nets["d"]
    on_row = next(option for option in wire.diffusion if option.slot == 4)
    offset = route.Contact(4, 0, 0.84, (1,))
    wire.diffusion = (wire.diffusion - {on_row}) | {offset}
    routing.terminals = [route.Terminal(t.net, t.kind, (offset,), t.name) if on_row in t.nodes else t
                         for t in routing.terminals]
    wire.metal |= {(4, 1), (3, 1)}
    wire.edges |= line(METAL, [(4, 0), (4, 1), (3, 1)])


def stacked_pad(routing):
    # a second gate contact of g one row above its first leaves a notch between the pads
    band = routing.grid.band
    routing.grid.contacts.add((1, band + 1))
    wire = routing.nets["g"]
    wire.metal.add((1, band + 1))
    wire.poly.add((1, band + 1))
    wire.contacts.add((1, band + 1))
    wire.edges |= {frozenset(((POLY, 1, band), (POLY, 1, band + 1))),
                   frozenset(((POLY, 1, band + 1), (METAL, 1, band + 1)))}


FAULTS = [
    pytest.param(share_node, "g", ["g and d share ('m', 2, 3)"], id="two-nets-on-a-node"),
    pytest.param(split_net, "d", ["d is not in one piece"], id="disconnected-net"),
    pytest.param(jump_edge, "d", ["d has an edge", "that is not a grid edge"], id="edge-off-the-grid"),
    pytest.param(drop_gate_line, "g", ["gate line of g at (1, 0) is not held by it"], id="gate-line-not-held"),
    pytest.param(poly_beside_pad, "g", ["GatPoly of g and h at slot 1 levels 3, 4 are 0.34 um apart"],
                 id="poly-beside-a-pad"),
    pytest.param(metal_beside_pin, "g", ["e on row 4 at slot 2 is too close to pin g"], id="metal-beside-a-pin"),
    pytest.param(drop_contact, "d", ["d leaves a diffusion terminal at slot 4 uncontacted"],
                 id="uncontacted-diffusion"),
    pytest.param(unoffered_contact, "d", ["d contacts diffusion at slot 2 row 0, which none of its terminals offers"],
                 id="contact-not-offered"),
    pytest.param(contact_off_own_nodes, "d", ["d has a gate contact at (4, 3) off its own nodes"],
                 id="gate-contact-off-own-nodes"),
    pytest.param(run_beside_offset_pad, "d", ["offset contact of d at slot 4 meets d on row 1"],
                 id="run-beside-offset-pad"),
    pytest.param(stacked_pad, "g", ["gate contacts of g and g at slot 1", "leave a notch between their pads"],
                 id="stacked-gate-pads"),
]


def test_hand_routing_passes_the_check(rules, geo):
    routing = checked_routing(rules, geo)
    assert problems_of(routing) == []
    print("hand routing: no problems")


@pytest.mark.parametrize("plant, net, words", FAULTS)
def test_planted_fault_is_flagged(rules, geo, plant, net, words):
    routing = checked_routing(rules, geo)
    assert route.check(routing) == []
    plant(routing)
    print(f"{plant.__name__}:")
    problems = problems_of(routing)
    assert any(owner == net and all(word in text for word in words) for owner, text in problems)


# the same plants beside a plain line or two rows from a pin pass
def poly_beside_plain_line(routing):
    plant_net(routing, "h", poly=[(3, 3)])


def metal_two_rows_from_pin(routing):
    plant_net(routing, "e", metal=[(2, 5)])


@pytest.mark.parametrize("plant", [poly_beside_plain_line, metal_two_rows_from_pin])
def test_plant_clear_of_pads_and_pins_passes(rules, geo, plant):
    routing = checked_routing(rules, geo)
    plant(routing)
    print(f"{plant.__name__}:")
    assert problems_of(routing) == []


# dead ends
def test_trim_drops_a_dead_end_and_keeps_every_terminal(rules, geo):
    routing = checked_routing(rules, geo)
    wire = routing.nets["d"]
    wire.metal |= {(2, 1), (1, 1)}
    wire.edges |= line(METAL, [(2, 0), (2, 1), (1, 1)])
    assert problems_of(routing) == []
    trimmed = route.trim(routing)
    print(f"d before: {sorted(wire.metal)}; after: {sorted(trimmed.nets['d'].metal)}")
    assert trimmed.nets["d"].metal == {(slot, 0) for slot in range(5)}
    assert trimmed.nets["d"].diffusion == wire.diffusion
    for net in ("g", "k"):
        before, after = routing.nets[net], trimmed.nets[net]
        assert (after.metal, after.poly, after.edges, after.contacts, after.pin) == \
            (before.metal, before.poly, before.edges, before.contacts, before.pin)
    assert problems_of(trimmed) == []


def test_trim_drops_a_gate_contact_that_leads_nowhere(rules, geo):
    routing = checked_routing(rules, geo)
    band = geo["band"]
    routing.grid.contacts.add((3, band - 2))
    wire = routing.nets["k"]
    wire.poly.add((3, band - 2)) if (3, band - 2) not in wire.poly else None
    wire.metal.add((3, band - 2))
    wire.contacts.add((3, band - 2))
    wire.edges.add(frozenset(((POLY, 3, band - 2), (METAL, 3, band - 2))))
    trimmed = route.trim(routing)
    assert trimmed.nets["k"].contacts == set() and trimmed.nets["k"].metal == set()
    assert trimmed.nets["k"].poly == routing.nets["k"].poly


# small channels with known answers
def exact(cell, grid, terminals):
    return route.decide(cell, grid, terminals, [], work=2)[-1]


ROUTERS = [pytest.param(exact, id="decide")]


@pytest.mark.parametrize("router", ROUTERS)
def test_two_terminals_on_one_row_take_the_straight_run(rules, geo, router):
    band = geo["band"]
    poly = {(slot, level) for slot in range(1, 7, 2) for level in range(len(rules.rows()))}
    grid = hand_grid(rules, geo, 7, poly, {(slot, band) for slot in range(1, 7, 2)})
    terminals = [diff(rules, "a", 1, 0), diff(rules, "a", 5, 0)]
    started = time.process_time()
    routing = router("lm_case", grid, terminals)
    print(f"{router.__name__}: {routing.status} in {time.process_time() - started:.1f} CPU-s")
    assert problems_of(routing) == []
    wire = routing.nets["a"]
    run = [(slot, 0) for slot in range(1, 6)]
    assert wire.metal == set(run)
    assert wire.edges == line(METAL, run)
    assert wire.poly == set() and wire.contacts == set()
    assert {(option.slot, option.row) for option in wire.diffusion} == {(1, 0), (5, 0)}


@pytest.mark.miss("the exact router leaves b a detour round slot 0: its polish lowers only the slot "
                  "boundaries where Metal1 meets side by side, never the wire length")
@pytest.mark.parametrize("router", ROUTERS)
def test_gate_net_crosses_a_column_in_poly(rules, geo, router):
    # a's gates in slots 1 and 3 meet only under b's column in slot 2
    lines = [(slot, level) for slot in (1, 3) for level in range(3)]
    poly = set(lines) | {(slot, 2) for slot in range(5)}
    grid = hand_grid(rules, geo, 5, poly, forced={node: "a" for node in lines})
    top = len(rules.rows()) - 1
    terminals = [gate("a", 1, range(3), "MN0"), gate("a", 3, range(3), "MN1"),
                 diff(rules, "b", 2, 0), diff(rules, "b", 2, top)]
    started = time.process_time()
    routing = router("lm_case", grid, terminals)
    print(f"{router.__name__}: {routing.status} in {time.process_time() - started:.1f} CPU-s")
    assert problems_of(routing) == []
    a, b = routing.nets["a"], routing.nets["b"]
    print(f"a: GatPoly {sorted(a.poly)}; b: Metal1 {sorted(b.metal)}")
    assert b.metal == {(2, row) for row in range(top + 1)}
    assert a.metal == set() and a.contacts == set()
    assert a.poly == set(lines) | {(2, 2)}
    assert {frozenset(((POLY, 1, 2), (POLY, 2, 2))), frozenset(((POLY, 2, 2), (POLY, 3, 2)))} <= a.edges


# channel capacity
def crossing_channel(rules, geo, nets, slots):
    """Net k from row 0 at slot k to the top row at the mirrored slot, with one GatPoly row on the band"""
    band = geo["band"]
    top = len(rules.rows()) - 1
    strip = {(slot, band) for slot in range(slots)}
    grid = hand_grid(rules, geo, slots, strip, strip)
    terminals = []
    for k in range(nets):
        terminals += [diff(rules, f"n{k}", k, 0), diff(rules, f"n{k}", slots - 1 - k, top)]
    return grid, terminals


def test_overfull_channel_is_proved_unroutable(rules, geo):
    # three mutually crossing nets in three slots: one GatPoly row carries only one crossing
    grid, terminals = crossing_channel(rules, geo, 3, 3)
    with pytest.raises(route.RouteError) as caught:
        route.decide("lm_overfull", grid, terminals, [], work=2)
    error = caught.value
    print(error)
    assert str(error).startswith("lm_overfull: ")
    assert error.nets == ["n0", "n1", "n2"]
    assert "nets n0, n1, n2" in str(error)
    assert "proves that no routing exists" in str(error)


@pytest.mark.miss("the exact router leaves n0 a Metal1 stub at slot 1 and n1 a detour round it: its polish "
                  "lowers only the slot boundaries where Metal1 meets side by side, never the wire length")
def test_one_net_fewer_routes(rules, geo):
    grid, terminals = crossing_channel(rules, geo, 2, 3)
    routing = route.decide("lm_overfull", grid, terminals, [], work=2)[-1]
    assert problems_of(routing) == []
    n0, n1 = routing.nets["n0"], routing.nets["n1"]
    print(f"n0: Metal1 {sorted(n0.metal)}, GatPoly {sorted(n0.poly)}; n1: Metal1 {sorted(n1.metal)}")

    # n1 holds its column, and n0 passes under it in GatPoly
    band = geo["band"]
    assert n1.metal == {(1, row) for row in range(len(rules.rows()))}
    assert (1, band) in n0.poly


# Metal1 rows
@pytest.mark.parametrize("y", [0.42, 3.36, 1.0])
def test_row_off_the_rule_table_is_refused(rules, geo, y):
    legal = rules.rows()
    assert all(abs(y - row) > 1e-6 for row in legal)
    with pytest.raises(route.RouteError) as caught:
        route.Grid(4, tuple(sorted(legal + (y,))), geo["band"], set(), set(), set(), legal=legal)
    print(caught.value)
    assert f"no Metal1 row at y = {y:g}" in str(caught.value)


def test_rule_table_rows_are_accepted(rules, geo):
    legal = rules.rows()
    print("rows:", legal)
    assert len(legal) == 8
    assert legal[0] == pytest.approx(0.80) and legal[-1] == pytest.approx(3.18)
    assert all(b - a == pytest.approx(0.34) for a, b in zip(legal, legal[1:]))
    low, high = rules.gate_contact_band()
    assert geo["band"] == 3 and low <= legal[3] <= high
    grid = route.Grid(4, legal, geo["band"], set(), set(), set(), legal=legal)
    assert grid.rows == legal and grid.top == 7


# real cells
def route_candidates(rules, geo, cell, work, polish):
    """The exact model on each candidate placement in turn"""
    started = time.process_time()
    for number, placement in enumerate(place.candidates(cell)):
        grid, terminals, pins = draw.grid_of(rules, cell, placement, geo)
        try:
            routing = route.decide(cell.name, grid, terminals, pins, work=work, polish=polish)[-1]
        except route.RouteError as error:
            print(f"  candidate {number}, {placement.slots} slots: {error} "
                  f"({time.process_time() - started:.1f} CPU-s)")
            continue
        print(f"  candidate {number}, {placement.slots} slots: {routing.status} "
              f"({time.process_time() - started:.1f} CPU-s)")
        return placement, routing
    pytest.fail(f"{cell.name}: no candidate placement routes")


def connected(routing, net):
    """True where every terminal of the net lies in one piece of its wire"""
    wire = routing.nets[net]
    graph = nx.Graph()
    graph.add_nodes_from({(METAL,) + node for node in wire.metal} | {(POLY,) + node for node in wire.poly})
    graph.add_edges_from(tuple(pair) for pair in wire.edges)
    ends = []
    for terminal in routing.terminals:
        if terminal.net != net:
            continue
        if terminal.kind == "gate":
            ends.append((POLY,) + terminal.nodes[0])
        else:
            chosen = [option for option in terminal.nodes if option in wire.diffusion]
            if not chosen:
                return False
            ends.append((METAL, chosen[0].slot, chosen[0].row))
    return all(end in graph for end in ends) and all(nx.has_path(graph, ends[0], end) for end in ends[1:])


def interleaved(placement, a, b):
    """True where the gates of a and b come in one order in the N row and the other in the P row"""
    slots = {(row, net): [slot for (where, slot), device in placement.gates.items()
                          if where == row and device.gate == net] for row in place.ROWS for net in (a, b)}
    return any((n_a < n_b) != (p_a < p_b) for n_a in slots["N", a] for n_b in slots["N", b]
               for p_a in slots["P", a] for p_b in slots["P", b] if n_a != n_b and p_a != p_b)


def test_mux2_candidate_routes_with_select_crossing(rules, geo):
    cell = place.expand(read_cdl(ROOT / "cells" / "lm_mux2_1.cdl"))
    placement, routing = route_candidates(rules, geo, cell, work=100, polish=0.5)
    print(f"lm_mux2_1: N {' '.join(placement.order['N'])}, P {' '.join(placement.order['P'])}, {routing.status}")
    assert problems_of(routing) == []
    assert set(routing.nets) == {"A0", "A1", "S", "X", "mid", "sb", "VDD", "VSS"}

    # S and sb swap order between the rows, so each in one piece means one passes the other
    assert interleaved(placement, "S", "sb")
    assert connected(routing, "S") and connected(routing, "sb")
    s, sb = routing.nets["S"], routing.nets["sb"]
    crossings = (s.metal & sb.poly) | (sb.metal & s.poly)
    print("S / sb crossings:", sorted(crossings))
    assert crossings


def test_cross_coupled_pair_routes(rules, geo):
    cell = place.expand(read_cdl(CASES / "lm_latch_core.cdl"))
    placement, routing = route_candidates(rules, geo, cell, work=2, polish=0.5)
    assert problems_of(routing) == []
    assert {"q", "qb"} <= set(routing.nets)
    assert connected(routing, "q") and connected(routing, "qb")
    assert {net for net, wire in routing.nets.items() if wire.pin} == {"q", "qb"}


# stick orders that the placer refuses
MUX2_N = "X MN5:mid VSS MN1:A0 n0 MN2:sb mid MN4:S n1 MN3:A1 VSS MN0:S sb"
MUX2_P = "X MP5:mid VDD MP1:A0 p0 MP2:S mid MP4:sb p1 MP3:A1 VDD MP0:S sb"


@pytest.fixture(scope="module")
def mux2_cell():
    return read_cdl(ROOT / "cells" / "lm_mux2_1.cdl")


def test_mux2_sticks_place(mux2_cell):
    placement = place.from_sticks(mux2_cell, {"N": MUX2_N, "P": MUX2_P})
    names = {device.name for device in placement.gates.values()}
    print("placed:", placement.order)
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
