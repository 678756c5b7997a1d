"""PRBS7 block in Icarus against the LFSR model"""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path
from typing import NamedTuple

import pytest

from leakmux import ROOT, lfsr

NETLIST = Path(os.environ.get("PRBS7_NETLIST", ROOT / "build" / "block" / "6_final.v"))
BENCH = ROOT / "block" / "prbs7" / "tb_prbs7.v"
MODELS = sorted((ROOT / "verilog").glob("lm_*.v"))
SEEDS = Path(__file__).parent / "cases" / "prbs7_seeds.txt"
CASES = Path(__file__).parent / "cases" / "block_function"
WORK = ROOT / "build" / "block_function"

# Two periods of out_p are needed to see the period repeat.
CLOCKS = 2 * lfsr.PERIOD
ENTRY = re.compile(r"entry (\d+) ([01]{7}) (\d) (\d) (\d) (\d+):((?: \S+)*)")


class BenchError(AssertionError):
    pass


class Entry(NamedTuple):
    seed: int
    mode: int
    oe_b: int
    strong: int
    clocks: int


def kit_models():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set, so the kit's Verilog models cannot be found")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit Verilog model {model} is missing")
    return models


# plan of the run
def block_plan(case_seeds):
    """Entries run one after another without a reset"""
    plan = []

    # case seeds at both drives, then every seed
    for strong in (0, 1):
        plan += [Entry(seed, mode, 0, strong, CLOCKS) for mode in (0, 1) for seed in case_seeds]
    plan += [Entry(seed, 0, 0, 0, CLOCKS) for seed in range(1, lfsr.PERIOD + 1)]

    # loads of the clock pattern after odd and even counts of clocks
    for seed in case_seeds:
        plan += [Entry(seed, 2, 0, 0, 7), Entry(seed, 2, 0, 1, 12), Entry(seed, 0, 0, 0, 5), Entry(seed, 2, 0, 0, 9)]

    # static level, then every mode with the drivers off
    plan += [Entry(seed, 3, 0, strong, 8) for seed in case_seeds for strong in (0, 1)]
    plan += [Entry(case_seeds[0], mode, 1, strong, 8) for mode in lfsr.MODES for strong in (0, 1)]
    plan += [Entry(case_seeds[-1], 0, 0, 0, 8)]
    return plan


def write_plan(plan, path):
    path.write_text("".join(f"{e.seed:07b} {e.mode} {e.oe_b} {e.strong} {e.clocks}\n" for e in plan))


def parse(text, plan):
    """The (out_p, out_n) pairs of each plan entry, from the bench's printout"""
    entries = []
    for line in text.splitlines():
        if not line.startswith("entry "):
            continue
        match = ENTRY.fullmatch(line.strip())
        if not match:
            raise BenchError(f"cannot read bench line {line[:80]!r}")
        number = int(match[1])
        if number != len(entries) or number >= len(plan):
            raise BenchError(f"bench printed entry {number} where entry {len(entries)} of {len(plan)} was due")
        header = Entry(int(match[2], 2), *map(int, match.group(3, 4, 5, 6)))
        if header != plan[number]:
            raise BenchError(f"bench entry {number} ran {header}, but the plan holds {plan[number]}")
        samples = match[7].split()
        for sample in samples:
            if not re.fullmatch(r"[01xz]{2}", sample):
                raise BenchError(f"bench entry {number}: cannot read sample {sample!r}")
        if len(samples) != header.clocks:
            raise BenchError(f"bench entry {number} printed {len(samples)} samples, not {header.clocks}")
        entries.append([(sample[0], sample[1]) for sample in samples])
    if len(entries) != len(plan):
        raise BenchError(f"bench printed {len(entries)} entries of {len(plan)}")
    if not re.search(rf"^done {len(plan)} entries$", text, re.MULTILINE):
        raise BenchError("bench did not report that it finished")
    return entries


# checks
def mismatches(plan, entries):
    """A sentence for each entry whose output differs from the model, naming its first difference"""
    problems = []
    for (seed, mode, oe_b, strong, clocks), observed in zip(plan, entries, strict=True):
        wanted = lfsr.expected(mode, seed, clocks, oe_b)
        wrong = [clock for clock in range(clocks) if observed[clock] != wanted[clock]]
        if wrong:
            clock = wrong[0]
            got = "".join(observed[clock])
            want = "".join(wanted[clock])
            problems.append(f"seed {seed:07b} mode {mode} oe_b {oe_b} strong {strong}: {len(wrong)} of {clocks}"
                            f" samples differ, first after edge {clock + 1} (out_p out_n {got}, model {want})")
    return problems


def period_faults(plan, entries):
    """A sentence for each PRBS entry with two periods whose out_p does not repeat every 127 clocks"""
    problems = []
    for (seed, mode, oe_b, strong, clocks), observed in zip(plan, entries, strict=True):
        if mode > 1 or oe_b or clocks < CLOCKS:
            continue
        bits = [sample[0] for sample in observed]
        try:
            found = lfsr.least_period([int(bit) for bit in bits])
        except (ValueError, lfsr.LfsrError):
            problems.append(f"seed {seed:07b} mode {mode} strong {strong}: out_p {''.join(bits[:16])}... has no period")
            continue
        if found != lfsr.PERIOD:
            problems.append(f"seed {seed:07b} mode {mode} strong {strong}: out_p repeats every {found} clocks")
    return problems


def pick(plan, entries, keep):
    chosen = [(entry, observed) for entry, observed in zip(plan, entries, strict=True) if keep(entry)]
    if not chosen:
        raise BenchError("no plan entry fits this test")
    return [entry for entry, _ in chosen], [observed for _, observed in chosen]


# simulation
def simulate(netlist, plan, work):
    """Compile the netlist with the cell models and run the plan through the bench"""
    if not netlist.is_file():
        raise BenchError(f"block netlist {netlist} is missing: build the block first (or set PRBS7_NETLIST)")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    write_plan(plan, work / "plan.txt")

    # compile without SystemVerilog, where strong is a keyword
    sources = [BENCH, netlist, *MODELS, *kit_models()]
    compiled = subprocess.run(
        ["iverilog", "-g2005", "-gspecify", "-s", "tb_prbs7", "-o", str(work / "prbs7.vvp"), *map(str, sources)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {netlist}:\n{compiled.stderr[-2000:]}")

    # run
    ran = subprocess.run(["vvp", "-n", "prbs7.vvp", "+plan=plan.txt"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed (exit {ran.returncode}) on {netlist}:\n{(ran.stdout + ran.stderr)[-2000:]}")
    return parse(ran.stdout, plan)


@pytest.fixture(scope="module")
def block_run():
    plan = block_plan(lfsr.read_seeds(SEEDS))
    print(f"simulating {NETLIST} over {len(plan)} loads, {sum(entry.clocks for entry in plan)} clocks")
    start = time.perf_counter()
    entries = simulate(NETLIST, plan, WORK / "block")
    print(f"simulated in {time.perf_counter() - start:.1f} s")
    return plan, entries


# block against the model
def test_case_seeds_match_the_model(block_run):
    seeds = set(lfsr.read_seeds(SEEDS))
    plan, entries = pick(*block_run, lambda entry: entry.seed in seeds and entry.mode == 0 and not entry.oe_b)
    assert {entry.strong for entry in plan} == {0, 1}
    assert mismatches(plan, entries) == []


def test_every_seed_matches_the_model_with_period_127(block_run):
    plan, entries = pick(*block_run, lambda entry: entry.mode == 0 and entry.clocks == CLOCKS)
    assert {entry.seed for entry in plan} == set(range(1, lfsr.PERIOD + 1))
    assert mismatches(plan, entries) == []
    assert period_faults(plan, entries) == []


def test_inverted_mode_matches_the_model(block_run):
    plan, entries = pick(*block_run, lambda entry: entry.mode == 1 and not entry.oe_b)
    assert mismatches(plan, entries) == []
    assert period_faults(plan, entries) == []


def test_clock_pattern_starts_1010_after_every_load(block_run):
    plan, entries = pick(*block_run, lambda entry: entry.mode == 2 and not entry.oe_b)
    assert {entry.clocks % 2 for entry in plan} == {0, 1}
    assert all(observed[:4] == [("1", "0"), ("0", "1"), ("1", "0"), ("0", "1")] for observed in entries)
    assert mismatches(plan, entries) == []


def test_static_mode_holds_out_p_high(block_run):
    plan, entries = pick(*block_run, lambda entry: entry.mode == 3 and not entry.oe_b)
    assert mismatches(plan, entries) == []


def test_outputs_float_while_oe_b_is_high(block_run):
    plan, entries = pick(*block_run, lambda entry: entry.oe_b == 1)
    every = {(mode, strong) for mode in lfsr.MODES for strong in (0, 1)}
    assert {(entry.mode, entry.strong) for entry in plan} == every
    assert all(sample == ("z", "z") for observed in entries for sample in observed)
    assert mismatches(plan, entries) == []


# the checks themselves, on a faulty block
FAULT_PLAN = [Entry(0b1010101, 0, 0, 0, CLOCKS), Entry(0b0000001, 2, 0, 0, 7), Entry(0b0000001, 2, 0, 0, 8),
              Entry(0b0000001, 0, 1, 1, 4)]


@pytest.fixture(scope="module")
def faulty_run():
    # feedback from q2, a pattern flop that load does not clear and an out_p that never floats
    entries = simulate(CASES / "prbs7_faulty.v", FAULT_PLAN, WORK / "faulty")
    return FAULT_PLAN, entries


def test_checks_find_a_wrong_tap(faulty_run):
    plan, entries = faulty_run
    assert period_faults(plan[:1], entries[:1]) == ["seed 1010101 mode 0 strong 0: out_p repeats every 93 clocks"]
    assert mismatches(plan[:1], entries[:1])[0].startswith("seed 1010101 mode 0 oe_b 0 strong 0:")


def test_checks_find_a_pattern_flop_that_load_does_not_clear(faulty_run):
    plan, entries = faulty_run
    # the phase of the free-running flop flips between the two loads, so one of them is wrong in every sample
    problems = mismatches(plan[1:3], entries[1:3])
    assert len(problems) == 1
    assert re.match(r"seed 0000001 mode 2 oe_b 0 strong 0: (7 of 7|8 of 8) samples differ, first after edge 1 ",
                    problems[0])


def test_checks_find_an_output_that_does_not_float(faulty_run):
    plan, entries = faulty_run
    problems = mismatches(plan[3:], entries[3:])
    assert problems == ["seed 0000001 mode 0 oe_b 1 strong 1: 4 of 4 samples differ, first after edge 1"
                        " (out_p out_n 0z, model zz)"]


def test_a_missing_netlist_fails_clearly(tmp_path):
    with pytest.raises(BenchError, match="prbs7_missing.v is missing"):
        simulate(tmp_path / "prbs7_missing.v", FAULT_PLAN, tmp_path)


def test_a_netlist_that_does_not_compile_fails_clearly(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed on .*garbled.v"):
        simulate(CASES / "garbled.v", FAULT_PLAN, tmp_path)


# the bench printout
PLAN = [Entry(0b0000001, 0, 0, 0, 3), Entry(0b1111111, 1, 1, 1, 2)]
PRINTOUT = "entry 0 0000001 0 0 0 3: 01 01 01\nentry 1 1111111 1 1 1 2: zz zz\ndone 2 entries\n"


def test_parse_reads_every_entry():
    assert parse(PRINTOUT, PLAN) == [[("0", "1")] * 3, [("z", "z")] * 2]


@pytest.mark.parametrize("printout, message", [
    (PRINTOUT.replace(" 01\nentry 1", "\nentry 1"), "entry 0 printed 2 samples, not 3"),
    (PRINTOUT.replace("zz zz", "zz z?"), "cannot read sample 'z\\?'"),
    (PRINTOUT.replace("entry 1 1111111 1 1 1", "entry 1 1111111 1 1 0"), "entry 1 ran .* but the plan holds"),
    (PRINTOUT.replace("entry 1 ", "entry 2 "), "printed entry 2 where entry 1"),
    (PRINTOUT.replace("entry 1 1111111", "entry 1 11111"), "cannot read bench line"),
    (PRINTOUT.replace("done 2 entries\n", ""), "did not report that it finished"),
    ("\n".join(PRINTOUT.splitlines()[:1]) + "\ndone 2 entries\n", "printed 1 entries of 2"),
    ("", "printed 0 entries of 2"),
])
def test_parse_refuses_a_garbled_printout(printout, message):
    with pytest.raises(BenchError, match=message):
        parse(printout, PLAN)


def test_mismatches_name_the_first_difference():
    wanted = lfsr.expected(0, 0b1010101, 16)
    observed = list(wanted)
    observed[5] = ("x", "x")
    observed[9] = ("1", "1")
    problems = mismatches([Entry(0b1010101, 0, 0, 0, 16)], [observed])
    assert problems == ["seed 1010101 mode 0 oe_b 0 strong 0: 2 of 16 samples differ, first after edge 6"
                        " (out_p out_n xx, model 01)"]
    assert mismatches([Entry(0b1010101, 0, 0, 0, 16)], [wanted]) == []


def test_period_faults_judge_every_full_prbs_entry():
    good = lfsr.expected(0, 1, CLOCKS)
    short = lfsr.expected(0, 1, 100)
    unknown = [("x", "x")] + good[1:]
    plan = [Entry(1, 0, 0, 0, CLOCKS), Entry(1, 0, 0, 0, 100), Entry(1, 0, 0, 1, CLOCKS)]
    assert period_faults(plan, [good, short, unknown]) == [
        "seed 0000001 mode 0 strong 1: out_p x000001001001101... has no period"]
