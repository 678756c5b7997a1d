# case_inv: Y is the inverse of A
LIBERTY = {"functions": {"Y": "!A"}}
