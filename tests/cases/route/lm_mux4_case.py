# lm_mux4_case generator call
# Two placements and no widening keep this case near 50 CPU-s. The 35-slot placement is
# proved unroutable, and the 45-slot one is still undecided after two million conflicts
# (555 CPU-s).
CALL = {
    "placements": 2,
    "probe": 1,
    "work": 60,
    "widen": 0,
}
