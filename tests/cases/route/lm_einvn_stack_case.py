# lm_einvn_stack_case generator call
# The 15-slot placement routes within the work budget. Widening is off to bound the CPU
# time.
CALL = {
    "placements": 2,
    "probe": 1,
    "work": 300,
    "widen": 0,
}
