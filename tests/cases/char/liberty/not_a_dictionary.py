# case_inv: the entry is a bare function
LIBERTY = "!A"
