# lm_mux2_1 generator call
CALL = {}
