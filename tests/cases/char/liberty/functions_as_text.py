# case_inv: functions given as one text instead of a dictionary by output
LIBERTY = {"functions": "!A"}
