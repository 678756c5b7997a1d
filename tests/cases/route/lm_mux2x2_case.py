# lm_mux2x2_case generator call
# The exact model gets 20 units on each of two placements, because with 5 units on each
# of four it leaves every placement undecided. Widening is off to bound the CPU time.
CALL = {
    "placements": 2,
    "rounds": 20,
    "probe": 1,
    "work": 20,
    "widen": 0,
}
