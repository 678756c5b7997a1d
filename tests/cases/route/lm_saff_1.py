# lm_saff_1 router case: the flip-flop's own schematic on the placer's two best placements
# The library draws the cell from the stick diagram in cells/lm_saff_1.py. A budget this small
# keeps the case to about a minute; larger ones on these placements were undecided too.
CALL = {
    "placements": 2,
    "probe": 20,
    "work": 20,
    "widen": 0,
}
