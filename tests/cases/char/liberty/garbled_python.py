# case_inv: the dictionary is not closed
LIBERTY = {"functions": {"Y": "!A"}
