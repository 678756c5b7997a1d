* lm_narrow_1: a NAND2 whose 0.39u NMOS shares diffusion with a 0.74u one
.SUBCKT lm_narrow_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 Y B n1 VSS sg13_lv_nmos m=1 w=0.39u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
.ENDS
