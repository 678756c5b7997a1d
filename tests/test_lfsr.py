"""PRBS7 model tests"""

from pathlib import Path

import pytest

from leakmux import lfsr
from leakmux.lfsr import LfsrError

CASES = Path(__file__).parent / "cases"


# period
def test_every_nonzero_seed_has_period_127():
    for seed in range(1, 128):
        assert lfsr.period(seed) == 127, f"seed {seed:07b}"


def test_one_period_visits_every_nonzero_state():
    assert sorted(lfsr.states(0b0000001, 127)) == list(range(1, 128))


def test_period_fails_on_a_register_that_never_returns(monkeypatch):
    monkeypatch.setattr(lfsr, "next_state", lambda state: 5)
    with pytest.raises(LfsrError, match="seed 1 does not return within 127 clocks"):
        lfsr.period(1)


def test_out_p_repeats_every_127_bits():
    assert lfsr.least_period(lfsr.prbs_bits(0b1111111, 254)) == 127


# hand computation from seed[7:1] = 1010101
#
# The state is written q7..q1. Each clock q1 takes q3 XOR q7 and every other
# stage takes the one below it. out_p after edge n is the q7 held after edge
# n - 1, where edge 0 loads the seed.
#
#  edge  q7..q1   q7  q3  q3^q7   out_p after the next edge
#     0  1010101   1   1    0     1
#     1  0101010   0   0    0     0
#     2  1010100   1   1    0     1
#     3  0101000   0   0    0     0
#     4  1010000   1   0    1     1
#     5  0100001   0   0    0     0
#     6  1000010   1   0    1     1
#     7  0000101   0   1    1     0
#     8  0001011   0   0    0     0
#     9  0010110   0   1    1     0
#    10  0101101   0   1    1     0
#    11  1011011   1   0    1     1
#    12  0110111   0   1    1     0
#    13  1101111   1   1    0     1
#    14  1011110   1   1    0     1
#    15  0111100   0   1    1     0
HAND_STATES = ["1010101", "0101010", "1010100", "0101000", "1010000", "0100001", "1000010", "0000101",
               "0001011", "0010110", "0101101", "1011011", "0110111", "1101111", "1011110", "0111100"]
HAND_BITS = [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1, 0, 1, 1, 0]


def test_first_16_states_match_the_hand_computation():
    assert [f"{state:07b}" for state in lfsr.states(0b1010101, 16)] == HAND_STATES


def test_first_16_bits_match_the_hand_computation():
    assert lfsr.prbs_bits(0b1010101, 16) == HAND_BITS


@pytest.mark.parametrize("state, following", [
    (0b0000100, 0b0001001),  # q3 alone feeds a 1
    (0b1000000, 0b0000001),  # q7 alone feeds a 1
    (0b1000100, 0b0001000),  # both cancel
    (0b0111011, 0b1110110),  # neither, and q7 is dropped from the top
])
def test_next_state_feeds_q3_xor_q7_into_q1(state, following):
    assert lfsr.next_state(state) == following


# modes
def test_modes_follow_the_select():
    seed = 0b1010101
    assert lfsr.pattern(0, seed, 16) == HAND_BITS
    assert lfsr.pattern(1, seed, 16) == [1 - bit for bit in HAND_BITS]
    assert lfsr.pattern(2, seed, 6) == [1, 0, 1, 0, 1, 0]
    assert lfsr.pattern(3, seed, 4) == [1, 1, 1, 1]


def test_out_n_is_the_complement_and_both_float_while_oe_b_is_high():
    assert lfsr.expected(0, 0b1010101, 4) == [("1", "0"), ("0", "1"), ("1", "0"), ("0", "1")]
    assert lfsr.expected(3, 0b1010101, 2) == [("1", "0"), ("1", "0")]
    assert lfsr.expected(2, 0b0000001, 3, oe_b=1) == [("z", "z")] * 3


@pytest.mark.parametrize("mode", [4, -1, "0", None, True])
def test_an_unknown_mode_is_refused(mode):
    with pytest.raises(LfsrError, match="mode must be one of"):
        lfsr.pattern(mode, 1, 4)


@pytest.mark.parametrize("count", [-1, 2.0, None])
def test_a_bad_clock_count_is_refused(count):
    with pytest.raises(LfsrError, match="count must be a whole number of clocks"):
        lfsr.pattern(2, 1, count)
    with pytest.raises(LfsrError, match="count must be a whole number of clocks"):
        lfsr.states(1, count)


def test_an_unknown_oe_b_is_refused():
    with pytest.raises(LfsrError, match="oe_b must be 0 or 1"):
        lfsr.expected(0, 1, 4, oe_b=2)


# seeds
@pytest.mark.parametrize("call", [
    lambda seed: lfsr.check_seed(seed),
    lambda seed: lfsr.states(seed, 4),
    lambda seed: lfsr.period(seed),
    lambda seed: lfsr.prbs_bits(seed, 4),
    lambda seed: lfsr.pattern(2, seed, 4),
    lambda seed: lfsr.expected(3, seed, 4),
])
def test_a_zero_seed_is_refused(call):
    with pytest.raises(LfsrError, match="seed 0 is refused"):
        call(0)


def test_a_zero_state_is_refused():
    with pytest.raises(LfsrError, match="state 0 is refused"):
        lfsr.next_state(0)


@pytest.mark.parametrize("seed, message", [
    (128, "seed 128 lies outside 1 to 127"),
    (-1, "seed -1 lies outside 1 to 127"),
    ("85", "seed must be an integer, not '85'"),
    (1.0, "seed must be an integer, not 1.0"),
    (True, "seed must be an integer, not True"),
])
def test_a_seed_outside_1_to_127_is_refused(seed, message):
    with pytest.raises(LfsrError, match=message):
        lfsr.check_seed(seed)


def test_the_edge_seeds_are_taken():
    assert lfsr.check_seed(1) == 1 and lfsr.check_seed(127) == 127


# least period
@pytest.mark.parametrize("bits, least", [
    ([1, 1, 0] * 4, 3),             # 6 repeats too, so the least must win over a larger one
    ([1, 1, 0, 1, 0, 0] * 2, 6),    # 3 fails here, so a larger one must win when the least fails
    ([1, 0] * 4, 2),
    ([0] * 5, 1),
])
def test_least_period_picks_the_least_that_repeats(bits, least):
    assert lfsr.least_period(bits) == least


def test_least_period_needs_two_periods():
    with pytest.raises(LfsrError, match="no period repeats twice within 11 bits"):
        lfsr.least_period([1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0])


def test_least_period_refuses_an_unknown_bit():
    with pytest.raises(LfsrError, match="bits must be 0 or 1, not 'x'"):
        lfsr.least_period([1, 0, "x", 0])


# seed files
def test_case_seeds_are_one_bit_all_bits_and_alternating_bits():
    seeds = lfsr.read_seeds(CASES / "prbs7_seeds.txt")
    assert seeds == [0b0000001, 0b1111111, 0b1010101]
    assert [bin(seed).count("1") for seed in seeds] == [1, 7, 4]


@pytest.mark.parametrize("name, message", [
    ("seeds_zero.txt", r"seeds_zero.txt:3: seed 0 is refused"),
    ("seeds_garbled.txt", r"seeds_garbled.txt:2: expected seed\[7:1\] as 7 binary digits, not '10101010'"),
    ("seeds_empty.txt", r"seeds_empty.txt: no seeds"),
    ("seeds_missing.txt", r"cannot read seeds from .*seeds_missing.txt"),
])
def test_a_bad_seed_file_is_refused(name, message):
    with pytest.raises(LfsrError, match=message):
        lfsr.read_seeds(CASES / "lfsr" / name)
