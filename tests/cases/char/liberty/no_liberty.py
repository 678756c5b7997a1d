# case_inv: a generator call and no Liberty entry
CALL = {"placements": 8}
