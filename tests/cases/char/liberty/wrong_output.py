# case_inv: a function for Z, while the output is Y
LIBERTY = {"functions": {"Z": "!A"}}
