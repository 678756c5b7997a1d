# lm_mux2_1 generator call
# The placer's own orders route narrower than the stick diagram of the first generator.
CALL = {
    "placements": 8,
    "widen": 1,
    "probe": 50,
    "work": 500,
    "polish": 100,
}

# Liberty function of each output
LIBERTY = {"functions": {"X": "(!S&A0)|(S&A1)"}}
