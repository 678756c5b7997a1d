# case_inv: a three-state condition for Q, which is no output of the cell
LIBERTY = {"functions": {"Y": "!A"}, "three_state": {"Q": "A"}}
