"""SAT search tests"""

import itertools
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest
from ortools.sat.python import cp_model
from pysat.formula import IDPool
from pysat.solvers import Solver

from leakmux.layout import route, sat
from leakmux.layout.route import METAL
from test_route import crossing_channel

CASES = Path(__file__).parent / "cases" / "route"


# clauses against CP-SAT on every assignment
def cp_sat_allows(build, values):
    model = cp_model.CpModel()
    variables = build(model)
    for var, value in zip(variables, values):
        model.Add(var == value)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    status = solver.Solve(model)
    assert status in (cp_model.OPTIMAL, cp_model.INFEASIBLE), solver.StatusName(status)
    return status == cp_model.OPTIMAL


def compare(build):
    """The clauses of the model, and the assignments that the clauses and CP-SAT allow"""
    model = cp_model.CpModel()
    count = len(build(model))
    proto = model.Proto()
    assert len(proto.variables) == count
    pool = IDPool(start_from=count + 1)
    clauses = sat.clauses_of(proto, pool)
    by_clauses, by_cp_sat = [], []
    with Solver(name=sat.SOLVER, bootstrap_with=clauses) as solver:
        for values in itertools.product((0, 1), repeat=count):
            fixed = [index + 1 if value else -(index + 1) for index, value in enumerate(values)]
            if solver.solve(assumptions=fixed):
                by_clauses.append(values)
            if cp_sat_allows(build, values):
                by_cp_sat.append(values)
    return clauses, pool, by_clauses, by_cp_sat


def booleans(model, count):
    return [model.NewBoolVar(f"x{index}") for index in range(count)]


def bool_or(model):
    x = booleans(model, 3)
    model.AddBoolOr([x[0], x[1].Not(), x[2]])
    return x


def bool_or_enforced(model):
    x = booleans(model, 4)
    model.AddBoolOr([x[0], x[1]]).OnlyEnforceIf([x[2], x[3].Not()])
    return x


def bool_and(model):
    x = booleans(model, 3)
    model.AddBoolAnd([x[0], x[1].Not()])
    return x


def bool_and_enforced(model):
    x = booleans(model, 3)
    model.AddBoolAnd([x[0], x[1].Not()]).OnlyEnforceIf(x[2])
    return x


def at_most_one_short(model):
    x = booleans(model, 3)
    model.AddAtMostOne([x[0], x[1].Not(), x[2]])
    return x


def at_most_one_long(model):
    x = booleans(model, 8)
    model.AddAtMostOne(x[:7] + [x[7].Not()])
    return x


def exactly_one_short(model):
    x = booleans(model, 3)
    model.AddExactlyOne(x)
    return x


def exactly_one_long(model):
    x = booleans(model, 8)
    model.AddExactlyOne([x[0].Not()] + x[1:])
    return x


def lin_max(model):
    x = booleans(model, 4)
    model.AddMaxEquality(x[0], x[1:])
    return x


def linear_short(model):
    x = booleans(model, 4)
    model.Add(x[0] + 2 * x[1] - x[2] + x[3] <= 1)
    return x


def linear_with_a_hole(model):
    x = booleans(model, 3)
    model.Add(x[0] + x[1] + x[2] != 1)
    return x


def linear_enforced(model):
    x = booleans(model, 3)
    model.Add(x[0] + x[1] == 1).OnlyEnforceIf(x[2])
    return x


def constants(model):
    x = booleans(model, 2) + [model.NewConstant(1), model.NewConstant(0)]
    model.AddBoolOr([x[0], x[2].Not(), x[3]])
    return x


KINDS = [bool_or, bool_or_enforced, bool_and, bool_and_enforced, at_most_one_short, at_most_one_long,
         exactly_one_short, exactly_one_long, lin_max, linear_short, linear_with_a_hole, linear_enforced, constants]
LONG = {at_most_one_long, exactly_one_long}


@pytest.mark.parametrize("build", KINDS, ids=[build.__name__ for build in KINDS])
def test_clauses_allow_what_cp_sat_allows(build):
    clauses, pool, by_clauses, by_cp_sat = compare(build)
    count = len(by_cp_sat[0]) if by_cp_sat else 0
    print(f"{build.__name__}: {len(clauses)} clauses, {pool.top - count} auxiliary variables, "
          f"{len(by_cp_sat)} assignments allowed")
    assert by_cp_sat, "the model allows no assignment, so the comparison says little"
    assert len(by_cp_sat) < 2 ** count, "the model allows every assignment, so the comparison says little"
    assert by_clauses == by_cp_sat

    # a long cardinality constraint takes the sequential counter, a short one takes pairs
    if build in LONG:
        assert pool.top > count
    else:
        assert pool.top == count


# refusals
def integer(model):
    x = model.NewBoolVar("")
    model.Add(x + model.NewIntVar(0, 3, "") <= 2)


def guarded_at_most_one(model):
    x = booleans(model, 3)
    model.AddBoolOr(x)
    model.AddAtMostOne(x[:2]).OnlyEnforceIf(x[2])


def guarded_exactly_one(model):
    x = booleans(model, 3)
    model.AddExactlyOne(x[:2]).OnlyEnforceIf(x[2])


def long_linear(model):
    x = booleans(model, sat.ENUMERATED + 1)
    model.AddBoolOr(x)
    model.Add(sum(x) <= 3)


def exclusive_or(model):
    x = booleans(model, 2)
    model.AddBoolXOr(x)


def maximum_over_sums(model):
    x = booleans(model, 3)
    model.AddMaxEquality(x[0], [x[1] + x[2], x[2]])


REFUSED = [
    pytest.param(integer, "variable 1 has the domain [0, 3], not a Boolean one", id="integer-variable"),
    pytest.param(guarded_at_most_one, "constraint 1: a guarded cardinality constraint is not supported",
                 id="guarded-at-most-one"),
    pytest.param(guarded_exactly_one, "constraint 0: a guarded cardinality constraint is not supported",
                 id="guarded-exactly-one"),
    pytest.param(long_linear, f"constraint 1: a linear constraint over {sat.ENUMERATED + 1} variables "
                              f"is too long to enumerate", id="long-linear"),
    pytest.param(exclusive_or, "constraint 0 (bool_xor) is of a kind that has no clauses here", id="bool-xor"),
    pytest.param(maximum_over_sums, "constraint 0: a maximum over sums is not supported", id="maximum-over-sums"),
]


@pytest.mark.parametrize("build, message", REFUSED)
def test_unsupported_model_is_refused(build, message):
    model = cp_model.CpModel()
    build(model)
    proto = model.Proto()
    with pytest.raises(sat.ClauseError) as caught:
        sat.clauses_of(proto, IDPool(start_from=len(proto.variables) + 1))
    print(caught.value)
    assert str(caught.value) == message


# connectivity cuts on a hand-made net
class Net:
    """One net "n" with named nodes, required hubs that have no use variable, and links"""

    def __init__(self, nodes, links, required):
        self.model = cp_model.CpModel()
        self.use = {("n", node): self.model.NewBoolVar(node) for node in nodes}
        self.link = {(a, b): self.model.NewBoolVar(f"{a}-{b}") for a, b in links}
        self.stand_in = SimpleNamespace(order=["n"], use=self.use, required={"n": list(required)},
                                        links={"n": [(a, b, var) for (a, b), var in self.link.items()]})

    def cuts(self, used, on):
        """The cuts for an assignment of the used nodes and the links that are on"""
        true_vars = {self.use["n", node].Index() for node in used} | {self.link[pair].Index() for pair in on}

        def true(lit):
            return ((abs(lit) - 1) in true_vars) == (lit > 0)

        found = sat.Connectivity(self.stand_in).cuts(true)
        for clause in found:
            print("  cut:", ", ".join(self.name(lit) for lit in clause))
            assert not any(true(lit) for lit in clause), "a cut must be broken by the assignment it came from"
        return found

    def literal(self, pair):
        return self.link[pair].Index() + 1

    def name(self, lit):
        names = {var.Index() + 1: node for (_, node), var in self.use.items()}
        names |= {var.Index() + 1: f"{a}-{b}" for (a, b), var in self.link.items()}
        return ("" if lit > 0 else "not ") + names[abs(lit)]


def path_net():
    """Hubs s and t at the ends of the path s, a, b, c, t, and a spur d off b"""
    links = [("s", "a"), ("a", "b"), ("b", "c"), ("c", "t"), ("b", "d")]
    return Net(["a", "b", "c", "d"], links, ["s", "t"])


def test_two_pieces_give_one_cut_each():
    net = path_net()
    found = net.cuts(used="abc", on=[("s", "a"), ("b", "c"), ("c", "t")])
    assert found == [[net.literal(("a", "b"))], [net.literal(("a", "b"))]]


def test_floating_piece_gives_a_cut_with_its_node_negated():
    net = path_net()
    on = [("s", "a"), ("a", "b"), ("b", "c"), ("c", "t")]
    found = net.cuts(used="abcd", on=on)
    assert found == [[net.literal(("b", "d")), -(net.use["n", "d"].Index() + 1)]]


def test_joined_net_gives_no_cut():
    net = path_net()
    assert net.cuts(used="abc", on=[("s", "a"), ("a", "b"), ("b", "c"), ("c", "t")]) == []
    assert net.cuts(used="abcd", on=[("s", "a"), ("a", "b"), ("b", "c"), ("c", "t"), ("b", "d")]) == []


def fan_net(near_s, near_t, reverse):
    """Hubs s and t, each holding its own fingers, which reach the free node m by links that are off"""
    fingers_s = [f"s{k}" for k in range(near_s)]
    fingers_t = [f"t{k}" for k in range(near_t)]
    held = [("s", node) for node in fingers_s] + [("t", node) for node in fingers_t]
    free = [(node, "m") for node in fingers_s + fingers_t]
    links = held + free
    net = Net(fingers_s + fingers_t + ["m"], links[::-1] if reverse else links, ["t", "s"] if reverse else ["s", "t"])
    return net, fingers_s + fingers_t, held, free


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
@pytest.mark.parametrize("near_s, near_t", [(2, 3), (3, 2)], ids=["smaller-at-s", "smaller-at-t"])
def test_cut_is_the_smaller_separation(near_s, near_t, reverse):
    net, used, held, free = fan_net(near_s, near_t, reverse)
    found = net.cuts(used=used, on=held)
    side = "s" if near_s < near_t else "t"
    smaller = sorted(net.literal(pair) for pair in free if pair[0].startswith(side))
    print(f"{near_s} links at s, {near_t} at t: cuts of {[len(clause) for clause in found]} links")
    assert len(found) == 2
    assert [sorted(clause) for clause in found] == [smaller, smaller]


# the search on small channels
def local_model(name, grid, terminals):
    order = route.prepare(grid, terminals, [])
    model = route.Model(name, grid, terminals, [], 2, order, 3)
    model.build()
    return model


def test_search_finds_a_routing(rules, geo):
    grid, terminals = crossing_channel(rules, geo, 2, 3)
    model = local_model("lm_channel", grid, terminals)
    found = sat.search(model, 1000)
    assert isinstance(found, list) and len(found) == 1
    routing = model.read(found[0])
    problems = route.check(routing)
    print(f"n0: Metal1 {sorted(routing.nets['n0'].metal)}, GatPoly {sorted(routing.nets['n0'].poly)}")
    assert problems == []
    assert routing.nets["n0"].poly or routing.nets["n1"].poly, "two crossing nets need GatPoly"


def boundaries(routing):
    """Slot boundaries where Metal1 of two pieces meets side by side on some row"""
    owner = {node: net for net, wire in routing.nets.items() for node in wire.metal}
    count = 0
    for slot in range(routing.grid.slots - 1):
        for row in range(len(routing.grid.rows)):
            left, right = owner.get((slot, row)), owner.get((slot + 1, row))
            run = frozenset(((METAL, slot, row), (METAL, slot + 1, row)))
            if left and right and not (left == right and run in routing.nets[left].edges):
                count += 1
                break
    return count


def test_descent_gives_routings_with_fewer_meeting_boundaries(rules, geo):
    grid, terminals = crossing_channel(rules, geo, 2, 4)
    model = local_model("lm_channel", grid, terminals)
    routings = [model.read(assignment) for assignment in sat.search(model, 1000, 1000)]
    counts = [boundaries(routing) for routing in routings]
    print("slot boundaries where Metal1 meets side by side:", counts)
    assert len(routings) > 1
    assert all(after < before for before, after in zip(counts, counts[1:]))
    assert all(route.check(routing) == [] for routing in routings)


def test_search_proves_an_overfull_channel_unroutable(rules, geo):
    grid, terminals = crossing_channel(rules, geo, 3, 3)
    assert sat.search(local_model("lm_overfull", grid, terminals), 1000) is False


def test_search_gives_up_when_the_conflicts_run_out(rules, geo):
    # the overfull channel takes two conflicts to prove
    grid, terminals = crossing_channel(rules, geo, 3, 3)
    assert sat.search(local_model("lm_overfull", grid, terminals), 1) is None
    assert sat.search(local_model("lm_overfull", grid, terminals), 2) is False

    # so the router calls it undecided, not proved
    with pytest.raises(route.RouteError) as caught:
        route.decide("lm_overfull", grid, terminals, [], work=0.001)
    print(caught.value)
    assert not caught.value.proved
    assert "undecided after 0.001 thousand conflicts" in str(caught.value)


# the clauses do not depend on Python's string hashing
DIGEST = """
import hashlib
from pysat.formula import IDPool
from leakmux import rules as rule_table
from leakmux.layout import draw, place, route, sat
from leakmux.netlist import read_cdl
rules = rule_table.load()
cell = place.expand(read_cdl({cdl!r}))
placement = next(iter(place.candidates(cell)))
grid, terminals, pins = draw.grid_of(rules, cell, placement, draw.geometry(rules))
order = route.prepare(grid, terminals, pins)
model = route.Model(cell.name, grid, terminals, pins, 2, order, 3)
model.build()
proto = model.model.Proto()
pool = IDPool(start_from=len(proto.variables) + 1)
clauses = sat.clauses_of(proto, pool) + sat.flow_clauses(model, pool)
print(len(clauses), hashlib.sha256(repr(clauses).encode()).hexdigest())
"""


def test_clauses_are_the_same_under_any_hash_seed():
    script = DIGEST.format(cdl=str(CASES / "lm_latch_core.cdl"))
    digests = []
    for seed in ("1", "2", "3"):
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        done = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        digests.append(done.stdout.strip())
        print(f"hash seed {seed}: {digests[-1]}")
    assert int(digests[0].split()[0]) > 0
    assert len(set(digests)) == 1
