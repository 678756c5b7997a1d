# lm_tie_vdd_case generator call
CALL = {
    "placements": 4,
    "probe": 1,
    "work": 5,
    "widen": 0,
}
