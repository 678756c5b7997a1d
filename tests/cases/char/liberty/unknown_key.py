# case_inv: a misspelt key
LIBERTY = {"functions": {"Y": "!A"}, "three_states": {"Y": "A"}}
