# lm_saff_case generator call
# Two placements, a small budget and no widening keep this case near 30 CPU-s. The
# 31-slot placement is proved unroutable with 200 thousand conflicts (80 CPU-s for the
# case), and the 37-slot one is still undecided after two million (476 CPU-s).
CALL = {
    "placements": 2,
    "probe": 1,
    "work": 20,
    "widen": 0,
}
