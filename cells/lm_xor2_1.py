# lm_xor2_1 generator call
# The placer's own orders; the narrowest that routes is a 13-slot split placement.
CALL = {
    "placements": 8,
    "widen": 2,
    "probe": 50,
    "work": 500,
    "polish": 150,
}

# Liberty function of each output
LIBERTY = {"functions": {"X": "A^B"}}
