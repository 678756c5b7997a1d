"""PRBS7 model of the block"""

import re
from pathlib import Path

WIDTH = 7
PERIOD = 2 ** WIDTH - 1
MODES = {0: "PRBS7", 1: "inverted PRBS7", 2: "clock pattern", 3: "static level"}


class LfsrError(ValueError):
    pass


def check_seed(seed, name="seed"):
    """The seed as an int, if it is a legal seed[7:1]"""
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise LfsrError(f"{name} must be an integer, not {seed!r}")
    if seed == 0:
        raise LfsrError(f"{name} 0 is refused: an all-zero register never leaves zero")
    if not 1 <= seed <= PERIOD:
        raise LfsrError(f"{name} {seed} lies outside 1 to {PERIOD}")
    return seed


def check_count(count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise LfsrError(f"count must be a whole number of clocks, not {count!r}")
    return count


def stage(state, k):
    """qk of a state whose bit k - 1 holds qk, as seed[7:1] does"""
    return (state >> (k - 1)) & 1


def next_state(state):
    """The register after one clock: q1 takes q3 XOR q7, and qk takes q(k-1)"""
    check_seed(state, "state")
    feedback = stage(state, 3) ^ stage(state, 7)
    return ((state << 1) & PERIOD) | feedback


def states(seed, count):
    """The register after the load edge and after each of the next count - 1 edges"""
    state = check_seed(seed)
    result = []
    for _ in range(check_count(count)):
        result.append(state)
        state = next_state(state)
    return result


def period(seed):
    """Clocks until the register returns to the seed"""
    state = next_state(check_seed(seed))
    clocks = 1
    while state != seed:
        state = next_state(state)
        clocks += 1
        if clocks > PERIOD:
            raise LfsrError(f"seed {seed} does not return within {PERIOD} clocks")
    return clocks


def prbs_bits(seed, count):
    """out_p in mode 0 after each of the count edges that follow the load edge

    The retiming flop adds one clock, so out_p after edge n shows the q7 that
    the register held after edge n - 1 (the load edge is edge 0).
    """
    return [stage(state, 7) for state in states(seed, count)]


def check_mode(mode):
    if isinstance(mode, bool) or mode not in MODES:
        raise LfsrError(f"mode must be one of {sorted(MODES)}, not {mode!r}")
    return mode


def pattern(mode, seed, count):
    """out_p in a mode after each of the count edges that follow the load edge"""
    check_mode(mode)
    check_seed(seed)
    check_count(count)
    if mode == 0:
        return prbs_bits(seed, count)
    if mode == 1:
        return [1 - bit for bit in prbs_bits(seed, count)]
    if mode == 2:
        return [1 - edge % 2 for edge in range(count)]
    return [1] * count


def expected(mode, seed, count, oe_b=0):
    """(out_p, out_n) as Verilog values after each edge that follows the load edge"""
    if oe_b not in (0, 1) or isinstance(oe_b, bool):
        raise LfsrError(f"oe_b must be 0 or 1, not {oe_b!r}")
    bits = pattern(mode, seed, count)
    if oe_b:
        return [("z", "z")] * count
    return [(str(bit), str(1 - bit)) for bit in bits]


def least_period(bits):
    """The least p for which every bit equals the bit p later, seen at least twice over"""
    bits = list(bits)
    for value in bits:
        if value not in (0, 1):
            raise LfsrError(f"bits must be 0 or 1, not {value!r}")
    for length in range(1, len(bits) // 2 + 1):
        if all(bits[i] == bits[i + length] for i in range(len(bits) - length)):
            return length
    raise LfsrError(f"no period repeats twice within {len(bits)} bits")


def read_seeds(path):
    """The seeds of a file: seed[7:1] in binary, one a line, # comments"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LfsrError(f"cannot read seeds from {path}: {error.strerror}") from error
    seeds = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if not re.fullmatch(r"[01]{7}", line):
            raise LfsrError(f"{path}:{number}: expected seed[7:1] as 7 binary digits, not {line!r}")
        try:
            seeds.append(check_seed(int(line, 2)))
        except LfsrError as error:
            raise LfsrError(f"{path}:{number}: {error}") from error
    if not seeds:
        raise LfsrError(f"{path}: no seeds")
    return seeds
