# lm_mux2x2_case generator call
# The placer keeps one placement, which routes within the work budget. Widening is off to
# bound the CPU time.
CALL = {
    "placements": 2,
    "probe": 1,
    "work": 300,
    "widen": 0,
}
