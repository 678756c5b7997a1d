# lm_tie_vdd_case generator call
CALL = {
    "placements": 4,
    "rounds": 20,
    "probe": 1,
    "work": 5,
    "widen": 0,
}
