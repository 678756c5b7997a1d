# case_inv: the function names B, which the cell does not have
LIBERTY = {"functions": {"Y": "!B"}}
