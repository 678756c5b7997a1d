# case_inv: a register clocked by CLK, which is no input of the cell
LIBERTY = {"ff": {"clocked_on": "CLK", "next_state": "A"}, "functions": {"Y": "IQ"}}
