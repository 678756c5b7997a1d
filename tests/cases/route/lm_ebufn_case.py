# lm_ebufn_case generator call
# The 13-slot placement is proved unroutable, so widening stays on, and the 15-slot one
# routes within the work budget.
CALL = {
    "placements": 2,
    "probe": 1,
    "work": 200,
    "widen": 1,
}
