# lm_ebufn_case generator call
# The exact model gets 20 units on each of two placements, because with 5 units on each
# of four it leaves every placement undecided. The 13-slot placement has no routing until
# it is widened by a slot pair, so widening stays on here.
CALL = {
    "placements": 2,
    "rounds": 20,
    "probe": 1,
    "work": 20,
    "widen": 1,
}
