# lm_xor2_case generator call
# The 13-slot placement is proved unroutable, and the 17-slot one routes within the work
# budget. Widening is off to bound the CPU time.
CALL = {
    "placements": 2,
    "probe": 1,
    "work": 600,
    "widen": 0,
}
