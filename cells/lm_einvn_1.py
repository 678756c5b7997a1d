# lm_einvn_1 generator call
CALL = {
    "order": {"N": "MN1A MN2A MN2B MN1B MN0", "P": "MP1A MP2A MP2B MP1B MP0"},
    "nets": ["te", "A", "TE_B", "Z"],
    "widen": 0,
}
