# lm_mux4_case generator call
# Two placements, a smaller budget and no widening keep this case under a minute of CPU
# time. With four placements and work 5 it took 180 to 280 CPU-s and still found no routing.
CALL = {
    "placements": 2,
    "rounds": 10,
    "probe": 1,
    "work": 3,
    "widen": 0,
}
