"""SAT search with connectivity cuts"""

import itertools
from collections import deque

from pysat.card import CardEnc, EncType, ITotalizer
from pysat.formula import IDPool
from pysat.solvers import Solver

SOLVER = "cadical153"
ENUMERATED = 6      # a linear constraint on at most this many Booleans becomes clauses by enumeration
AUGMENTING = 64     # paths tried for a minimum cut before the whole boundary is taken


class ClauseError(ValueError):
    pass


def literal(value):
    """A CP-SAT literal as a SAT literal: variable i is i + 1, and its negation -(i + 1)"""
    return value + 1 if value >= 0 else value


def clauses_of(proto, pool):
    """The Boolean constraints of a CP-SAT model as clauses; any other kind is refused"""
    clauses = []
    for index, variable in enumerate(proto.variables):
        domain = list(variable.domain)
        if domain == [0, 0]:
            clauses.append([-(index + 1)])
        elif domain == [1, 1]:
            clauses.append([index + 1])
        elif domain != [0, 1]:
            raise ClauseError(f"variable {index} has the domain {domain}, not a Boolean one")
    for number, constraint in enumerate(proto.constraints):
        guard = [-literal(value) for value in constraint.enforcement_literal]
        if constraint.has_bool_or():
            clauses.append(guard + [literal(value) for value in constraint.bool_or.literals])
        elif constraint.has_bool_and():
            clauses += [guard + [literal(value)] for value in constraint.bool_and.literals]
        elif constraint.has_at_most_one() or constraint.has_exactly_one():
            exact = constraint.has_exactly_one()
            literals = [literal(value) for value in (constraint.exactly_one if exact else constraint.at_most_one).literals]
            if guard:
                raise ClauseError(f"constraint {number}: a guarded cardinality constraint is not supported")
            if exact:
                clauses.append(list(literals))
            if len(literals) > 1:
                encoding = EncType.seqcounter if len(literals) > ENUMERATED else EncType.pairwise
                clauses += CardEnc.atmost(literals, 1, vpool=pool, encoding=encoding).clauses
        elif constraint.has_lin_max():
            clauses += maximum(number, constraint.lin_max, guard)
        elif constraint.has_linear():
            clauses += enumerated(number, constraint.linear, guard)
        else:
            raise ClauseError(f"constraint {number} ({kind(constraint)}) is of a kind that has no clauses here")
    return clauses


def kind(constraint):
    """The constraint's kind as its text format names it, such as bool_xor"""
    lines = [line for line in str(constraint).splitlines() if line.endswith("{")]
    return lines[0].split()[0] if lines else "empty"


def single(number, expression):
    if len(expression.vars) != 1 or expression.coeffs[0] != 1 or expression.offset != 0:
        raise ClauseError(f"constraint {number}: a maximum over sums is not supported")
    return expression.vars[0] + 1


def maximum(number, constraint, guard):
    """target = max(b1, b2, ...) over Booleans: the target is their OR"""
    target = single(number, constraint.target)
    parts = [single(number, expression) for expression in constraint.exprs]
    return [guard + [-part, target] for part in parts] + [guard + [-target] + parts]


def enumerated(number, constraint, guard):
    """A short linear constraint over Booleans: one clause for each assignment it forbids"""
    variables = list(constraint.vars)
    if len(variables) > ENUMERATED:
        raise ClauseError(f"constraint {number}: a linear constraint over {len(variables)} variables "
                          f"is too long to enumerate")
    bounds = list(constraint.domain)
    clauses = []
    for values in itertools.product((0, 1), repeat=len(variables)):
        total = sum(value * coefficient for value, coefficient in zip(values, constraint.coeffs))
        if not any(low <= total <= high for low, high in zip(bounds[::2], bounds[1::2])):
            clauses.append(guard + [-(v + 1) if value else v + 1 for v, value in zip(variables, values)])
    return clauses


def flow_clauses(model, pool):
    """One unit of flow from a net's first required hub to each other one, on links that are on

    A commodity leaves its source on one link and enters its sink on one; every other node
    passes it on or holds none of it, so the links that carry it join source and sink.
    """
    clauses = []
    for net in model.order:
        required = list(model.required.get(net, ()))
        if len(required) < 2:
            continue
        source = required[0]
        links = model.links.get(net, ())
        for sink in required[1:]:
            ins, outs = {}, {}
            for a, b, var in links:
                on = literal(var.Index())
                for tail, head in ((a, b), (b, a)):
                    if head == source or tail == sink:
                        continue
                    arc = pool.id(("flow", net, str(sink), str(tail), str(head)))
                    clauses.append([-arc, on])
                    outs.setdefault(tail, []).append(arc)
                    ins.setdefault(head, []).append(arc)
            # nodes in a fixed order, since the clause order steers the solver
            for node in dict.fromkeys([source, sink, *outs, *ins]):
                into, out = ins.get(node, []), outs.get(node, [])
                for group in (into, out):
                    clauses += [[-x, -y] for x, y in itertools.combinations(group, 2)]
                if node == source:
                    clauses.append(list(out))
                elif node == sink:
                    clauses.append(list(into))
                else:
                    clauses += [[-arc] + out for arc in into]
                    clauses += [[-arc] + into for arc in out]
    return clauses


class Connectivity:
    """The cuts that join each net's pieces, found on a complete assignment

    Each net is a graph over its grid nodes and hubs (diffusion terminals, the rail, the pin),
    with a SAT literal on every link. A piece that holds some of the net's required hubs but
    not all of them is separated from the rest by a minimum cut over the links that are off,
    and one of those links must turn on. A piece with no required hub must vanish or join.
    """

    def __init__(self, model):
        self.nets = []
        for net in model.order:
            index = {}

            def number(node):
                return index.setdefault(node, len(index))

            links = [(number(a), number(b), literal(var.Index())) for a, b, var in model.links.get(net, ())]
            uses = {number(node): literal(var.Index()) for (owner, node), var in model.use.items() if owner == net}
            required = sorted({number(node) for node in model.required.get(net, ())})
            self.nets.append((net, len(index), links, uses, required))

    def cuts(self, true):
        """Clauses that the assignment breaks, one for each piece that is cut off; none when all nets join"""
        found = []
        for net, size, links, uses, required in self.nets:
            on = [true(lit) for _, _, lit in links]
            root = list(range(size))

            def find(node):
                while root[node] != node:
                    root[node] = root[root[node]]
                    node = root[node]
                return node

            for (a, b, _), state in zip(links, on):
                if state:
                    root[find(a)] = find(b)
            pieces = {}
            for node in range(size):
                if node in uses and not true(uses[node]):
                    continue
                pieces.setdefault(find(node), []).append(node)
            holding = {find(node) for node in required}
            for piece, members in sorted(pieces.items()):
                if piece in holding:
                    if len(holding) > 1:
                        found.append(self.separate(piece, holding - {piece}, links, on, find, size))
                    continue
                if not required:
                    continue
                inside = set(members)
                boundary = [lit for position, (a, b, lit) in enumerate(links)
                            if not on[position] and (a in inside) != (b in inside)]
                grid_node = next((node for node in members if node in uses), None)
                if grid_node is not None:
                    found.append(boundary + [-uses[grid_node]])
        return found

    @staticmethod
    def separate(source, sinks, links, on, find, size):
        """The off links of a minimum cut between one piece and the pieces holding the other hubs"""
        capacity = {}
        for position, (a, b, _) in enumerate(links):
            if on[position]:
                continue
            left, right = find(a), find(b)
            if left == right:
                continue
            capacity[left, right] = capacity.get((left, right), 0) + 1
            capacity[right, left] = capacity.get((right, left), 0) + 1
        neighbours = {}
        for left, right in capacity:
            neighbours.setdefault(left, set()).add(right)
        flow = {}

        def reachable():
            seen = {source: None}
            queue = deque([source])
            while queue:
                node = queue.popleft()
                for other in sorted(neighbours.get(node, ())):
                    if other in seen or capacity[node, other] - flow.get((node, other), 0) <= 0:
                        continue
                    seen[other] = node
                    if other in sinks:
                        return seen, other
                    queue.append(other)
            return seen, None

        for _ in range(AUGMENTING):
            seen, end = reachable()
            if end is None:
                break
            while seen[end] is not None:
                before = seen[end]
                flow[before, end] = flow.get((before, end), 0) + 1
                flow[end, before] = flow.get((end, before), 0) - 1
                end = before
        else:
            seen = {node: None for node in range(size) if find(node) == source}
        side = set(seen)
        return [lit for position, (a, b, lit) in enumerate(links)
                if not on[position] and (find(a) in side) != (find(b) in side)]


class Assignment:
    """A complete assignment of the SAT variables"""

    def __init__(self, values):
        self.values = values

    def true(self, lit):
        return (self.values[abs(lit) - 1] > 0) == (lit > 0)

    def __call__(self, var):
        return int(self.true(literal(var.Index())))


def side_by_side_clauses(model, pool):
    """A literal for each slot boundary that Metal1 of two pieces meets side by side on some row"""
    clauses, literals = [], []
    for slot, pairs in model.side_by_side():
        apart = pool.id(("apart", slot))
        literals.append(apart)
        for left, right, joined in pairs:
            clauses.append([-literal(left.Index()), -literal(right.Index()), apart]
                           + ([literal(joined.Index())] if joined is not None else []))
    return clauses, literals


def join(solver, connectivity, limit):
    """Solve, adding cuts until every net is one piece: an Assignment, False (none exists) or None"""
    while True:
        left = limit - solver.accum_stats()["conflicts"]
        if left <= 0:
            return None
        solver.conf_budget(left)
        answer = solver.solve_limited()
        if answer is None or answer is False:
            return answer
        assignment = Assignment(solver.get_model())
        cuts = connectivity.cuts(assignment.true)
        if not cuts:
            return assignment
        for cut in cuts:
            if not cut:
                return False
            solver.add_clause(cut)


def search(model, conflicts, descend=0):
    """Routings of the model's clauses with connectivity cuts, the first and then narrower ones

    Returns a list of Assignments: the first routing found within `conflicts`, then each one
    found within `descend` more conflicts that has fewer slot boundaries where Metal1 of two
    pieces meets side by side, which pushes the slots apart in compaction. Returns False when
    the clauses and cuts prove that no routing exists, or None when `conflicts` run out first.
    """
    proto = model.model.Proto()
    pool = IDPool(start_from=len(proto.variables) + 1)
    clauses = clauses_of(proto, pool) + flow_clauses(model, pool)
    spread, literals = side_by_side_clauses(model, pool)
    connectivity = Connectivity(model)
    with Solver(name=SOLVER, bootstrap_with=clauses + spread) as solver:
        first = join(solver, connectivity, conflicts)
        if not isinstance(first, Assignment):
            return first
        found = [first]
        if descend <= 0 or not literals:
            return found

        # from here every node, link and flow starts off, so that stray wire goes first
        solver.set_phases([-variable for variable in range(1, pool.top + 1)])
        totalizer = ITotalizer(lits=literals, ubound=len(literals), top_id=pool.top)
        solver.append_formula(totalizer.cnf.clauses)
        limit = solver.accum_stats()["conflicts"] + descend
        while True:
            count = sum(1 for lit in literals if found[-1].true(lit))
            if count == 0:
                break
            solver.add_clause([-totalizer.rhs[count - 1]])
            better = join(solver, connectivity, limit)
            if not isinstance(better, Assignment):
                break
            found.append(better)
        totalizer.delete()
        return found
