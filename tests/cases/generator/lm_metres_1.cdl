* lm_metres_1: an inverter with sizes written in metres
.SUBCKT lm_metres_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=4e-7 l=1.3e-7 ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12e-6 l=1.3e-7 ng=1
.ENDS
