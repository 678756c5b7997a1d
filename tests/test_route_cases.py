"""Generator runs on the router cases"""

import multiprocessing
import os
import re
import resource
import time
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import networkx as nx
import pytest

from leakmux import cli, rules as rule_table
from leakmux.layout import draw, place, route
from leakmux.layout.route import METAL, POLY
from leakmux.netlist import SUPPLIES, NetlistError, read_cdl

CASES = Path(__file__).parent / "cases" / "route"
CELLS = Path(__file__).parent.parent / "cells"

# The library's own cells, from their schematics in cells/; a call in CASES overrides theirs.
LIBRARY_CASES = ("lm_xor2_1", "lm_saff_1")
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

NEIGHBOURS = {
    "lm_xor2_case": "sg13g2_xor2_1",
    "lm_mux2x2_case": "sg13g2_mux2_2",
    "lm_ebufn_case": "sg13g2_ebufn_2",
    "lm_mux4_case": "sg13g2_mux4_1",
    "lm_saff_case": "sg13g2_dfrbp_1",
    "lm_einvn_stack_case": "sg13g2_einvn_2",
    "lm_tie_vdd_case": "sg13g2_inv_1",
    "lm_tie_vss_case": "sg13g2_inv_1",
    "lm_xor2_1": "sg13g2_xor2_1",
    "lm_saff_1": "sg13g2_dfrbp_1",
}

TIED = {"lm_tie_vdd_case": "VDD", "lm_tie_vss_case": "VSS"}


def miss(case, reason):
    return pytest.param(case, marks=pytest.mark.miss(f"{case} does not route: {reason}"))


CASE_LIST = [
    "lm_xor2_case",
    "lm_mux2x2_case",
    "lm_ebufn_case",
    miss("lm_mux4_case", "the 35-slot placement is proved unroutable and the 45-slot one is undecided after "
                         "60 thousand conflicts (50 CPU-s)"),
    miss("lm_saff_case", "the 31- and 37-slot placements are undecided after 20 thousand conflicts each (26 CPU-s)"),
    "lm_einvn_stack_case",
    "lm_tie_vdd_case",
    "lm_tie_vss_case",
    "lm_xor2_1",
    miss("lm_saff_1", "the placer's two best placements (41 and 49 slots) are undecided after 20 thousand "
                      "conflicts each (23 CPU-s); the library draws it from a stick diagram"),
]


@pytest.fixture(scope="module")
def ledger():
    entries = []
    yield entries
    cpu = sum(entry["cpu"] for entry in entries)
    peak = max((entry["memory"] for entry in entries), default=0.0)
    print(f"\nrouter cases: {len(entries)} built, {cpu:.1f} CPU-s in all, {peak:.0f} MB largest peak")


def kit_sites(rules, macro):
    """Width of a kit cell in sites, from the SIZE in the kit LEF; None without the PDK"""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / KIT_LEF).is_file():
        return None
    match = re.search(rf"MACRO {macro}\b.*?SIZE ([\d.]+) BY", (Path(pdk) / KIT_LEF).read_text(), re.S)
    assert match, f"no SIZE for {macro} in the kit LEF"
    return round(float(match.group(1)) / rules.site)


def supply_gates(routing):
    """Each gate tied to a supply, with its supply and whether its line joins the supply's rail"""
    grid = routing.grid
    found = {}
    for terminal in routing.terminals:
        if terminal.kind != "gate" or terminal.net not in SUPPLIES:
            continue
        wire = routing.nets.get(terminal.net)
        if wire is None:
            found[terminal.name] = (terminal.net, False)
            continue

        # join the net's nodes, and its rail straps to one hub
        graph = nx.Graph()
        graph.add_nodes_from({(METAL,) + node for node in wire.metal} | {(POLY,) + node for node in wire.poly})
        graph.add_edges_from(tuple(pair) for pair in wire.edges)
        row = 0 if terminal.net == "VSS" else grid.top
        graph.add_edges_from((("rail", terminal.net), (METAL, slot, row)) for slot in wire.rails)

        gate, rail = (POLY,) + terminal.nodes[0], ("rail", terminal.net)
        reached = gate in graph and rail in graph and nx.has_path(graph, gate, rail)
        found[terminal.name] = (terminal.net, reached)
    return found


def build_case(case):
    """Generate one case in a process of its own; the facts the test checks, CPU time and peak memory"""
    start = time.process_time()
    result = {"case": case, "error": None}
    try:
        rules = rule_table.load()
        own = case in LIBRARY_CASES and not (CASES / f"{case}.py").is_file()
        call = cli.generator_call(case, CELLS if own else CASES)
        netlist = read_cdl((CELLS if case in LIBRARY_CASES else CASES) / f"{case}.cdl", case)
        print(f"  {case}: " + ", ".join(f"{key}={value}" for key, value in sorted(call.items())), flush=True)
        layout = draw.generate(rules, netlist, log=lambda text: print(f"  {text}", flush=True), **call)
        result.update(
            sites=round(layout.width / rules.site),
            ports=sorted(netlist.signal_ports),
            pins=sorted(layout.pins),
            undrawn=sorted(net for net, shape in layout.pins.items() if shape is None or shape.layer != "Metal1"),
            problems=[text for _, text in route.check(layout.routing)],
            tied=supply_gates(layout.routing),
            status=layout.routing.status,
        )
    except (NetlistError, draw.LayoutError, route.RouteError, place.PlacementError) as error:
        result["error"] = str(error)
    except Exception as error:
        result["error"] = f"generator crashed: {type(error).__name__}: {error}\n{traceback.format_exc()}"
    result["cpu"] = time.process_time() - start
    result["memory"] = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    return result


@pytest.mark.parametrize("case", CASE_LIST)
def test_case_routes(rules, ledger, case):
    kit = NEIGHBOURS[case]
    print(f"\n{case}: building in its own process")

    # build in a forked child, so that the peak memory is the case's own
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        result = pool.submit(build_case, case).result()
    ledger.append(result)

    # report against the kit neighbour
    figures = f"{result['cpu']:.1f} CPU-s, {result['memory']:.0f} MB peak"
    if result["error"]:
        print(f"{case}: not routed, {figures}\n  last failure: {result['error']}")
    else:
        sites = kit_sites(rules, kit)
        against = f"{sites} of {kit}" if sites is not None else f"{kit} (no PDK_ROOT)"
        print(f"{case}: routed ({result['status']}), {result['sites']} sites against {against}, {figures}")

    # check the pins and the grid
    assert result["error"] is None, result["error"]
    assert result["pins"] == result["ports"], "the pins must be the signal ports"
    assert result["undrawn"] == [], f"pins without a Metal1 bar: {result['undrawn']}"
    assert result["problems"] == [], "grid check: " + "; ".join(result["problems"][:4])

    # a gate tied to a supply must join the supply's routing
    for device, (net, reached) in sorted(result["tied"].items()):
        print(f"  {device}: gate on {net}, {'joins' if reached else 'does not join'} the {net} rail")
    if case in TIED:
        assert any(net == TIED[case] for net, _ in result["tied"].values()), f"no gate tied to {TIED[case]}"
    assert all(reached for _, reached in result["tied"].values()), "a tied gate misses its supply's routing"
