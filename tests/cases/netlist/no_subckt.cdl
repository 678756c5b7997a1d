* lm_case_inv: comments and no cell
*.PININFO A:I Y:O VDD:B VSS:B
