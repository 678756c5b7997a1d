# case_inv: the function ends in an operator
LIBERTY = {"functions": {"Y": "!A &"}}
